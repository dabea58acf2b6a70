// Node A check against a level given by plusarg while locked.
`timescale 1ns / 1fs
module assertion_tb;

    real  node_a;
    int   updates;
    logic pump_en = 1'b0;

    model_assertions checks (
        .locked(1'b1), .pump_en(pump_en), .trim(6'd30), .node_a(node_a), .updates(updates),
        .ratio_samples(0), .sampled_ratio(12)
    );

    initial begin
        if (!$value$plusargs("node_a=%f", node_a)) $fatal(1, "assertion_tb: +node_a is missing");
        #0.5 pump_en = 1'b1;
        #0.5 updates = 1;
        #1 updates = 2;
        #1 $finish;
    end

endmodule
