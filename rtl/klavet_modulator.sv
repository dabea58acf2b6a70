// Divider ratio from the programmed ratio, the spread profile and the MASH, in the div_clk domain.
module klavet_modulator (
    input  logic        div_clk,
    input  logic        rst_n,
    input  logic        spread_en,
    input  logic [4:0]  ratio_int,      // integer part, 12 by default
    input  logic [23:0] ratio_frac,     // fraction, 0 by default
    input  logic [15:0] spread_step,    // 419 by default
    input  logic [15:0] spread_half,    // 2400 by default
    input  logic [15:0] start_count,
    input  logic        start_down,
    output logic [4:0]  ratio
);

    logic [24:0] depth;
    logic [28:0] target;

    klavet_spread #(.WIDTH(24)) spread (
        .clk         (div_clk),
        .rst_n       (rst_n),
        .enable      (spread_en),
        .step        (spread_step),
        .half_period (spread_half),
        .start_count (start_count),
        .start_down  (start_down),
        .depth       (depth)
    );

    // Down-spread lowers the ratio, so the integer part can fall by one.
    assign target = {ratio_int, ratio_frac} - {4'b0000, depth};

    klavet_mash #(.WIDTH(24)) mash (
        .clk       (div_clk),
        .rst_n     (rst_n),
        .ratio_rst (ratio_int),
        .ratio_int (target[28:24]),
        .frac      (target[23:0]),
        .ratio     (ratio)
    );

endmodule
