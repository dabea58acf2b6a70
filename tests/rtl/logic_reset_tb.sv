// Unknown outputs of klavet_logic in reset and after its release, inputs at legal levels.
module logic_reset_tb;
    timeunit 1ns;
    timeprecision 1ps;

    parameter bit UNDRIVEN = 0;    // leave irq unconnected, to show that the count sees it

    logic        ref_clk, div_clk, rst_n;
    logic        psel, penable, pwrite, cmp;
    logic [5:0]  paddr;
    logic [31:0] pwdata;

    wire  [31:0] prdata;
    wire         pready, pslverr, locked, irq;
    wire  [4:0]  band, tap, ratio;
    wire  [5:0]  trim;
    wire         pump_en, preset_en, preset_search, osc_en, div_en, pfd_hold;

    klavet_logic dut (
        .ref_clk   (ref_clk),
        .rst_n     (rst_n),
        .psel      (psel),
        .penable   (penable),
        .pwrite    (pwrite),
        .paddr     (paddr),
        .pwdata    (pwdata),
        .prdata    (prdata),
        .pready    (pready),
        .pslverr   (pslverr),
        .locked    (locked),
        .irq       (irq),
        .band      (band),
        .trim      (trim),
        .pump_en   (pump_en),
        .preset_en (preset_en),
        .preset_search (preset_search),
        .tap       (tap),
        .cmp       (cmp),
        .osc_en    (osc_en),
        .div_en    (div_en),
        .pfd_hold  (pfd_hold),
        .div_clk   (div_clk),
        .ratio     (ratio)
    );

    // OBSERVED OUTPUTS
    wire observed_irq;

    generate
        if (!UNDRIVEN) begin : connected
            assign observed_irq = irq;
        end
    endgenerate

    wire [62:0] outputs = {prdata, pready, pslverr, locked, observed_irq, band, trim, pump_en,
                           preset_en, preset_search, tap, osc_en, div_en, pfd_hold, ratio};

    function automatic int unknown_bits(input logic [62:0] value);
        int count = 0;
        for (int i = 0; i < 63; i++) if (value[i] === 1'bx || value[i] === 1'bz) count++;
        return count;
    endfunction

    // CLOCKS
    initial ref_clk = 1'b0;
    always #(1000.0 / 300.0) ref_clk = !ref_clk;

    initial div_clk = 1'b0;
    always #3.1 div_clk = !div_clk;

    initial begin
        int in_reset, released;

        rst_n   = 1'b0;
        psel    = 1'b0;
        penable = 1'b0;
        pwrite  = 1'b0;
        paddr   = '0;
        pwdata  = '0;
        cmp     = 1'b0;

        repeat (20) @(posedge ref_clk);
        #1 in_reset = unknown_bits(outputs);
        rst_n = 1'b1;
        repeat (20) @(posedge ref_clk);
        #1 released = unknown_bits(outputs);

        $display("unknown in reset %0d, after release %0d", in_reset, released);
        $display("unknown_outputs = %0d", in_reset + released);
        $finish;
    end

endmodule
