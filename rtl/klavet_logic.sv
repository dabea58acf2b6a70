// Calibration, lock detection, standby and register block of the Klavet PLL.
module klavet_logic (
    input  logic        ref_clk,
    input  logic        rst_n,

    // APB
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [5:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,
    output logic        locked,
    output logic        irq,

    // ANALOG CONTROLS
    output logic [4:0]  band,
    output logic [5:0]  trim,
    output logic        pump_en,
    output logic        preset_en,
    output logic        preset_search,
    output logic [4:0]  tap,
    input  logic        cmp,
    output logic        osc_en,
    output logic        div_en,
    output logic        pfd_hold,

    // DIVIDER DOMAIN
    input  logic        div_clk,
    output logic [4:0]  ratio
);

    // REFERENCE DOMAIN RESET
    logic [1:0] reset_stage;
    logic       ref_rst_n;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) reset_stage <= '0;
        else        reset_stage <= {reset_stage[0], 1'b1};
    end

    assign ref_rst_n = reset_stage[1];

    // REGISTERS
    logic        enable, standby, spread_en, auto_recal, recal, clear;
    logic [4:0]  ratio_int;
    logic [23:0] ratio_frac;
    logic [15:0] spread_step, spread_half;
    logic [19:0] trim_constant;
    logic [15:0] band_window, kvco_window, count_floor, settle_cycles;
    logic [4:0]  band_override;
    logic [5:0]  trim_override;
    logic        band_override_en, trim_override_en;

    logic        locked_state, cal_done, cal_fail, lost_lock, out_of_window, in_standby;
    logic [3:0]  state;
    logic [19:0] count_difference;

    klavet_registers registers (
        .clk              (ref_clk),
        .rst_n            (ref_rst_n),
        .psel             (psel),
        .penable          (penable),
        .pwrite           (pwrite),
        .paddr            (paddr),
        .pwdata           (pwdata),
        .prdata           (prdata),
        .pready           (pready),
        .pslverr          (pslverr),
        .enable           (enable),
        .standby          (standby),
        .spread_en        (spread_en),
        .auto_recal       (auto_recal),
        .recal            (recal),
        .clear            (clear),
        .ratio_int        (ratio_int),
        .ratio_frac       (ratio_frac),
        .spread_step      (spread_step),
        .spread_half      (spread_half),
        .trim_constant    (trim_constant),
        .band_window      (band_window),
        .kvco_window      (kvco_window),
        .count_floor      (count_floor),
        .settle_cycles    (settle_cycles),
        .band_override    (band_override),
        .band_override_en (band_override_en),
        .trim_override    (trim_override),
        .trim_override_en (trim_override_en),
        .locked           (locked),
        .cal_done         (cal_done),
        .cal_fail         (cal_fail),
        .lost_lock        (lost_lock),
        .out_of_window    (out_of_window),
        .in_standby       (in_standby),
        .band             (band),
        .trim             (trim),
        .state            (state),
        .count_difference (count_difference)
    );

    // CROSSINGS FROM THE DIVIDER DOMAIN
    logic [19:0] count, count_held;
    logic        count_done, count_done_sync, count_done_last, count_seen, count_ready;
    logic [7:0]  edges_gray, edges_sync;
    logic        settings_ack, ack_sync;
    logic        ref_lost, lost_sync, lost_ack, reference_lost;
    logic        cmp_sync;

    klavet_sync count_done_synchroniser (.clk(ref_clk), .rst_n(ref_rst_n), .d(count_done), .q(count_done_sync));
    klavet_sync #(.WIDTH(8)) edges_synchroniser (.clk(ref_clk), .rst_n(ref_rst_n), .d(edges_gray), .q(edges_sync));
    klavet_sync settings_ack_synchroniser (.clk(ref_clk), .rst_n(ref_rst_n), .d(settings_ack), .q(ack_sync));
    klavet_sync lost_synchroniser (.clk(ref_clk), .rst_n(ref_rst_n), .d(ref_lost), .q(lost_sync));
    klavet_sync comparator_synchroniser (.clk(ref_clk), .rst_n(ref_rst_n), .d(cmp), .q(cmp_sync));

    // The divider domain holds count until the next window, so it is taken here in one step.
    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            count_done_last <= 1'b0;
            count_held      <= '0;
            count_ready     <= 1'b0;
            lost_ack        <= 1'b0;
        end else begin
            count_done_last <= count_done_sync;
            count_ready     <= count_seen;
            if (count_seen) count_held <= count;
            lost_ack        <= lost_sync;
        end
    end

    assign count_seen     = count_done_sync != count_done_last;
    assign reference_lost = lost_sync && !lost_ack;

    // SETTINGS TO THE DIVIDER DOMAIN
    // Held in their own register until the divider domain acknowledges them.
    logic        modulator_run, spread_run;
    logic        settings_req, settings_busy, settings_idle;
    logic        held_run, held_spread;
    logic [4:0]  held_int;
    logic [23:0] held_frac;
    logic [15:0] held_step, held_half;
    logic [62:0] wanted, held;

    assign wanted        = {modulator_run, spread_run, ratio_int, ratio_frac, spread_step, spread_half};
    assign held          = {held_run, held_spread, held_int, held_frac, held_step, held_half};
    assign settings_busy = settings_req != ack_sync;
    assign settings_idle = !settings_busy && wanted == held;

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            settings_req <= 1'b0;
            {held_run, held_spread, held_int, held_frac, held_step, held_half}
                <= {1'b0, 1'b0, 5'd12, 24'd0, 16'd419, 16'd2400};
        end else if (!settings_busy && wanted != held) begin
            settings_req <= !settings_req;
            {held_run, held_spread, held_int, held_frac, held_step, held_half} <= wanted;
        end
    end

    // REFERENCE BEAT FOR THE WATCHDOG
    logic [1:0] beat;

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) beat <= '0;
        else            beat <= beat + 2'd1;
    end

    // SEQUENCER AND LOCK DETECTOR
    logic       window, lock_start, lock_watch, slip, window_fault, stable, irq_state;
    logic [4:0] window_tap;

    klavet_sequencer sequencer (
        .clk              (ref_clk),
        .rst_n            (ref_rst_n),
        .enable           (enable),
        .standby          (standby),
        .spread_en        (spread_en),
        .auto_recal       (auto_recal),
        .recal            (recal),
        .clear            (clear),
        .ratio_int        (ratio_int),
        .ratio_frac       (ratio_frac),
        .trim_constant    (trim_constant),
        .band_window      (band_window),
        .kvco_window      (kvco_window),
        .count_floor      (count_floor),
        .settle_cycles    (settle_cycles),
        .band_override    (band_override),
        .band_override_en (band_override_en),
        .trim_override    (trim_override),
        .trim_override_en (trim_override_en),
        .band             (band),
        .trim             (trim),
        .pump_en          (pump_en),
        .preset_en        (preset_en),
        .preset_search    (preset_search),
        .tap              (tap),
        .cmp              (cmp_sync),
        .osc_en           (osc_en),
        .div_en           (div_en),
        .pfd_hold         (pfd_hold),
        .window           (window),
        .count            (count_held),
        .count_ready      (count_ready),
        .modulator_run    (modulator_run),
        .spread_run       (spread_run),
        .settings_idle    (settings_idle),
        .reference_lost   (reference_lost),
        .lock_start       (lock_start),
        .lock_watch       (lock_watch),
        .window_tap       (window_tap),
        .slip             (slip),
        .window_fault     (window_fault),
        .stable           (stable),
        .locked           (locked_state),
        .cal_done         (cal_done),
        .cal_fail         (cal_fail),
        .lost_lock        (lost_lock),
        .out_of_window    (out_of_window),
        .in_standby       (in_standby),
        .state            (state),
        .count_difference (count_difference),
        .irq              (irq_state)
    );

    klavet_lock lock (
        .clk           (ref_clk),
        .rst_n         (ref_rst_n),
        .start         (lock_start),
        .watch         (lock_watch),
        .edges_gray    (edges_sync),
        .cmp           (cmp_sync),
        .window_tap    (window_tap),
        .slip          (slip),
        .out_of_window (window_fault),
        .stable        (stable)
    );

    // DIVIDER DOMAIN
    klavet_divider_side divider_side (
        .div_clk      (div_clk),
        .rst_n        (rst_n),
        .settings_req (settings_req),
        .settings_ack (settings_ack),
        .run          (held_run),
        .spread_en    (held_spread),
        .ratio_int    (held_int),
        .ratio_frac   (held_frac),
        .spread_step  (held_step),
        .spread_half  (held_half),
        .window       (window),
        .count        (count),
        .count_done   (count_done),
        .edges_gray   (edges_gray),
        .ref_beat     (beat[1]),
        .lost_ack     (lost_ack),
        .ref_lost     (ref_lost),
        .ratio        (ratio)
    );

    // OUTPUTS
    // The watchdog acts on locked and irq directly, because the reference domain is
    // frozen while the reference is missing.
    assign locked = locked_state && !ref_lost;
    assign irq    = irq_state || ref_lost;

endmodule
