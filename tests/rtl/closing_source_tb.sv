// Prints the closing source's output events for divider edges at known times.
`timescale 1ps/1fs
module closing_source_tb;

    logic       div_clk = 1'b0;
    logic [1:0] out;

    closing_source #(.START(12000.0)) dut (
        .in  ({div_clk, 1'b0}),
        .out (out)
    );

    // divider edges every 5900 ps from 3300 ps on
    initial begin
        #3300;
        forever begin
            div_clk = 1'b1;
            #2950 div_clk = 1'b0;
            #2950;
        end
    end

    always @(out) $display("out %b %0.3f", out, $realtime);

    initial #60000 $finish;

endmodule
