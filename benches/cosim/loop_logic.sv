// Modulator in the transistor loop, clocked by the transistor divider, and the loop-closing controls.
`timescale 1ps/1fs
module loop_logic (
    input  logic [1:0] in,      // {rst_n, div_clk}
    output logic [6:0] out      // {start, pump_enable, ratio[4:0]}
);

    parameter int  START_COUNT = 1200;
    parameter int  START_DOWN  = 1;
    parameter int  SPREAD_EN   = 1;
    parameter real START       = 12000.0;

    logic [4:0] ratio;
    logic [1:0] closing;

    klavet_modulator modulator (
        .div_clk     (in[0]),
        .rst_n       (in[1]),
        .spread_en   (SPREAD_EN[0]),
        .ratio_int   (5'd12),
        .ratio_frac  (24'd0),
        .spread_step (16'd419),
        .spread_half (16'd2400),
        .start_count (16'(START_COUNT)),
        .start_down  (START_DOWN[0]),
        .ratio       (ratio)
    );

    closing_source #(.START(START)) source (
        .in  ({in[0], 1'b0}),
        .out (closing)
    );

    assign out = {closing, ratio};

endmodule
