// Counts prescaler cycles between the settling run's divider edges.
`timescale 1ps/1ps
module settle_divider_tb;

    parameter int EDGES = 200;

    logic       rst_n   = 1'b1;
    logic       pre_clk = 1'b0;
    logic [7:0] out;
    int         cycles  = 0;
    int         edges   = 0;

    settle_logic #(.START_COUNT(1200), .START_DOWN(1), .SPREAD_EN(1)) dut (
        .in  ({rst_n, pre_clk}),
        .out (out)
    );

    always #278 pre_clk = ~pre_clk;

    always @(posedge pre_clk) if (rst_n) cycles <= cycles + 1;

    always @(posedge out[7]) begin
        $display("edge %0d", cycles);
        edges <= edges + 1;
        if (edges == EDGES - 1) $finish;
    end

    initial begin
        #100 rst_n = 1'b0;
        #400 rst_n = 1'b1;
    end

endmodule
