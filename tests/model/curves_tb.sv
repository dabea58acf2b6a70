// Calibration curves in force until the pump is first enabled.
`timescale 1ns / 1fs
module curves_tb;

    logic div_clk, cmp, pump_en;
    real  node_a, vtune, f_osc, phase_error_s;

    model_analog analog (
        .ref_clk(1'b0), .band(5'd0), .trim(6'd0), .pump_en(pump_en), .preset_en(1'b0),
        .tap(5'd8), .cmp(cmp), .osc_en(1'b1), .div_en(1'b1), .pfd_hold(1'b1),
        .div_clk(div_clk), .ratio(5'd12), .node_a(node_a), .vtune(vtune), .f_osc(f_osc),
        .phase_error_s(phase_error_s)
    );

    always @(posedge div_clk) $display("DIV %.7f", $realtime);

    initial begin
        pump_en = 1'b0;
        #100 pump_en = 1'b1;
        #100 $finish;
    end

endmodule
