// Run-time checks of the loop model, counted and printed at the end of the run.
`timescale 1ns / 1fs
module model_assertions (
    input logic       locked,
    input logic       pump_en,
    input logic [5:0] trim,
    input real        node_a,
    input int         updates,          // one count for each event of the analog part
    input int         ratio_samples,    // one count for each ratio the divider takes
    input int         sampled_ratio
);
    int node_a_checks, node_a_failures;
    int ratio_checks, ratio_failures;
    int trim_checks, trim_failures;
    real node_a_first, ratio_first, trim_first;
    logic [5:0] closed_trim;

    initial begin
        node_a_first = -1.0;
        ratio_first = -1.0;
        trim_first = -1.0;
    end

    // NODE A IN ITS WINDOW ONCE LOCKED
    always @(updates) begin
        if (locked) begin
            node_a_checks++;
            if (node_a < 0.3 || node_a > 0.9) begin
                if (node_a_failures == 0) node_a_first = $realtime;
                node_a_failures++;
            end
        end
        if (pump_en) begin
            trim_checks++;
            if (trim !== closed_trim) begin
                if (trim_failures == 0) trim_first = $realtime;
                trim_failures++;
            end
        end
    end

    // TRIM HELD WHILE THE LOOP IS CLOSED
    always @(posedge pump_en) closed_trim = trim;

    // RATIO WITHIN THE DIVIDER'S RANGE
    always @(ratio_samples) begin
        ratio_checks++;
        if (sampled_ratio < 8 || sampled_ratio > 16) begin
            if (ratio_failures == 0) ratio_first = $realtime;
            ratio_failures++;
        end
    end

    final begin
        $display("ASSERTION node_a_window checks %0d failures %0d first %.3f ns",
                 node_a_checks, node_a_failures, node_a_first);
        $display("ASSERTION ratio_range checks %0d failures %0d first %.3f ns",
                 ratio_checks, ratio_failures, ratio_first);
        $display("ASSERTION trim_held checks %0d failures %0d first %.3f ns",
                 trim_checks, trim_failures, trim_first);
    end

endmodule
