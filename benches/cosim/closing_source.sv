// Loop-closing controls of the loop runs, timed from the divider's own edges.
`timescale 1ps/1fs
module closing_source (
    input  logic [1:0] in,      // {div_clk, spare}
    output logic [1:0] out      // {start, pump_enable}
);

    parameter real START = 12000.0;         // earliest divider edge that may close the loop

    logic div_clk;
    logic enable = 1'b0;
    logic start  = 1'b0;

    assign div_clk = in[1];
    assign out     = {start, enable};

    // Every output follows a divider edge with no delay of its own, because ngspice may
    // step back in time and the cosim cannot. The deck's digital delays place the
    // detector release and the reference from these outputs.
    always @(posedge div_clk) begin
        if (!enable && $realtime >= START) enable <= 1'b1;
        else if (enable) start <= 1'b1;
    end

endmodule
