// Divider periods for a known ratio sequence written after each divider edge.
`timescale 1ns / 1fs
module divider_tb;
    import model_parameters::*;

    logic       div_clk, cmp;
    logic [4:0] ratio;
    real        node_a, vtune, f_osc, phase_error_s;
    int         edges;

    int written [12] = '{12, 9, 16, 11, 13, 8, 15, 10, 14, 12, 9, 16};

    model_analog analog (
        .ref_clk(1'b0), .band(5'd0), .trim(6'd0), .pump_en(1'b0), .preset_en(1'b0),
        .tap(5'd8), .cmp(cmp), .osc_en(1'b1), .div_en(1'b1), .pfd_hold(1'b1),
        .div_clk(div_clk), .ratio(ratio), .node_a(node_a), .vtune(vtune), .f_osc(f_osc),
        .phase_error_s(phase_error_s)
    );

    initial ratio = 5'd12;

    always @(posedge div_clk) begin
        $display("DIV %.7f %0d", $realtime, ratio);
        ratio <= written[edges % 12];
        edges++;
        if (edges == 40) $finish;
    end

endmodule
