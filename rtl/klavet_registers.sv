// APB register block of the logic, zero wait states.
module klavet_registers (
    input  logic        clk,
    input  logic        rst_n,

    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [5:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,

    // CTRL
    output logic        enable,
    output logic        standby,
    output logic        spread_en,
    output logic        auto_recal,
    output logic        recal,            // one cycle, on a write of 1
    output logic        clear,            // one cycle, on a write of 1

    // RATIO, SPREAD
    output logic [4:0]  ratio_int,
    output logic [23:0] ratio_frac,
    output logic [15:0] spread_step,
    output logic [15:0] spread_half,

    // CAL
    output logic [19:0] trim_constant,
    output logic [15:0] band_window,
    output logic [15:0] kvco_window,
    output logic [15:0] count_floor,
    output logic [15:0] settle_cycles,
    output logic [4:0]  band_override,
    output logic        band_override_en,
    output logic [5:0]  trim_override,
    output logic        trim_override_en,

    // STATUS
    input  logic        locked,
    input  logic        cal_done,
    input  logic        cal_fail,
    input  logic        lost_lock,
    input  logic        out_of_window,
    input  logic        in_standby,
    input  logic [4:0]  band,
    input  logic [5:0]  trim,
    input  logic [3:0]  state,
    input  logic [19:0] count_difference
);

    localparam logic [5:0] CTRL         = 6'd0;
    localparam logic [5:0] RATIO        = 6'd1;
    localparam logic [5:0] SPREAD       = 6'd2;
    localparam logic [5:0] CAL_K        = 6'd3;
    localparam logic [5:0] CAL_WINDOW   = 6'd4;
    localparam logic [5:0] CAL_FLOOR    = 6'd5;
    localparam logic [5:0] CAL_OVERRIDE = 6'd6;
    localparam logic [5:0] STATUS       = 6'd8;
    localparam logic [5:0] STATUS_COUNT = 6'd9;

    localparam int MIN_WINDOW = 16;

    // READ
    logic [31:0] ctrl_word, ratio_word, spread_word;

    assign ctrl_word   = {27'd0, auto_recal, 1'b0, spread_en, standby, enable};
    assign ratio_word  = {3'd0, ratio_int, ratio_frac};
    assign spread_word = {spread_half, spread_step};

    always @(*) begin
        case (paddr)
            CTRL:         prdata = ctrl_word;
            RATIO:        prdata = ratio_word;
            SPREAD:       prdata = spread_word;
            CAL_K:        prdata = {12'd0, trim_constant};
            CAL_WINDOW:   prdata = {kvco_window, band_window};
            CAL_FLOOR:    prdata = {settle_cycles, count_floor};
            CAL_OVERRIDE: prdata = {7'd0, trim_override_en, 2'd0, trim_override,
                                    7'd0, band_override_en, 3'd0, band_override};
            STATUS:       prdata = {state, 6'd0, trim, 3'd0, band,
                                    2'd0, in_standby, out_of_window, lost_lock, cal_fail, cal_done, locked};
            STATUS_COUNT: prdata = {{12{count_difference[19]}}, count_difference};
            default:      prdata = '0;
        endcase
        if (!psel) prdata = '0;
    end

    // DIVIDER RANGE
    // With a fraction or spread the MASH adds -3 to +4 to the integer part, so the whole
    // command must lie in [11, 13) for the divider to stay within 8..16. A plain integer
    // may be anything from 8 to 16.
    logic [28:0] new_ratio;
    logic [15:0] new_step, new_half;
    logic        new_spread;
    logic [31:0] depth;
    logic [33:0] lowest;
    logic        in_range;

    always @(*) begin
        new_ratio  = {ratio_int, ratio_frac};
        new_step   = spread_step;
        new_half   = spread_half;
        new_spread = spread_en;
        case (paddr)
            RATIO:   new_ratio  = pwdata[28:0];
            SPREAD:  {new_half, new_step} = pwdata;
            CTRL:    new_spread = pwdata[2];
            default: ;
        endcase
        depth  = new_spread ? new_step * new_half : 32'd0;
        lowest = {5'd0, new_ratio} - {2'd0, depth};
        if (depth == 0 && new_ratio[23:0] == 0)
            in_range = new_ratio[28:24] >= 5'd8 && new_ratio[28:24] <= 5'd16;
        else
            in_range = !lowest[33] && lowest >= 34'(11 << 24) && new_ratio[28:24] <= 5'd12;
    end

    // ERRORS
    logic access, mapped, refused;

    assign access = psel && penable;

    always @(*) begin
        mapped  = paddr <= CAL_OVERRIDE || paddr == STATUS || paddr == STATUS_COUNT;
        refused = !mapped;
        if (pwrite) begin
            if (paddr == STATUS || paddr == STATUS_COUNT)                  refused = 1'b1;
            if (paddr == RATIO || paddr == SPREAD || paddr == CTRL)        refused = refused || !in_range;
            if (paddr == CAL_WINDOW &&
                (pwdata[15:0] < MIN_WINDOW || pwdata[31:16] < MIN_WINDOW)) refused = 1'b1;
        end
    end

    assign pready  = 1'b1;
    assign pslverr = access && refused;

    // WRITE
    logic write;

    assign write = access && pwrite && !refused;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            enable           <= 1'b1;
            standby          <= 1'b0;
            spread_en        <= 1'b1;
            auto_recal       <= 1'b0;
            recal            <= 1'b0;
            clear            <= 1'b0;
            ratio_int        <= 5'd12;
            ratio_frac       <= '0;
            spread_step      <= 16'd419;
            spread_half      <= 16'd2400;
            trim_constant    <= 20'd21755;
            band_window      <= 16'd2048;
            kvco_window      <= 16'd32768;
            count_floor      <= 16'd64;
            settle_cycles    <= 16'd750;
            band_override    <= 5'd16;
            band_override_en <= 1'b0;
            trim_override    <= 6'd32;
            trim_override_en <= 1'b0;
        end else begin
            recal <= 1'b0;
            clear <= 1'b0;
            if (write) begin
                case (paddr)
                    CTRL: begin
                        enable     <= pwdata[0];
                        standby    <= pwdata[1];
                        spread_en  <= pwdata[2];
                        recal      <= pwdata[3];
                        auto_recal <= pwdata[4];
                        clear      <= pwdata[5];
                    end
                    RATIO:        {ratio_int, ratio_frac} <= pwdata[28:0];
                    SPREAD:       {spread_half, spread_step} <= pwdata;
                    CAL_K:        trim_constant <= pwdata[19:0];
                    CAL_WINDOW:   {kvco_window, band_window} <= pwdata;
                    CAL_FLOOR:    {settle_cycles, count_floor} <= pwdata;
                    CAL_OVERRIDE: begin
                        band_override    <= pwdata[4:0];
                        band_override_en <= pwdata[8];
                        trim_override    <= pwdata[21:16];
                        trim_override_en <= pwdata[24];
                    end
                    default: ;
                endcase
            end
        end
    end

endmodule
