// Prints the modulator's ratio after every div_clk edge, for comparison with its cycle model.
`timescale 1ps/1ps
module modulator_tb;

    parameter int CYCLES      = 600;
    parameter int START_COUNT = 2390;
    parameter int START_DOWN  = 1;
    parameter int FRAC        = 0;
    parameter int SPREAD_EN   = 1;

    logic       div_clk = 1'b0;
    logic       rst_n   = 1'b1;
    logic [4:0] ratio;

    klavet_modulator dut (
        .div_clk     (div_clk),
        .rst_n       (rst_n),
        .spread_en   (SPREAD_EN[0]),
        .ratio_int   (5'd12),
        .ratio_frac  (24'(FRAC)),
        .spread_step (16'd419),
        .spread_half (16'd2400),
        .start_count (16'(START_COUNT)),
        .start_down  (START_DOWN[0]),
        .ratio       (ratio)
    );

    initial begin
        #100 rst_n = 1'b0;
        #100 rst_n = 1'b1;
        repeat (CYCLES) begin
            #3000 div_clk = 1'b1;
            #1    $display("ratio %0d", ratio);
            #2999 div_clk = 1'b0;
        end
        $finish;
    end

endmodule
