// Real-number model of the Klavet loop closed around the unchanged logic.
`timescale 1ns / 1fs
module klavet_model (
    input  logic        rst_n,
    input  logic        ref_run,        // reference toggles while high
    output logic        ref_clk,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [5:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,
    output logic        locked,
    output logic        irq
);
    import model_parameters::*;

    logic [4:0] band, tap, ratio;
    logic [5:0] trim;
    logic       pump_en, preset_en, preset_search, cmp, osc_en, div_en, pfd_hold, div_clk;

    real node_a, vtune, f_osc, phase_error_s;

    // REFERENCE
    // Edges are placed on an absolute grid, so that rounding to the time precision never
    // accumulates into a frequency error.
    real ref_start;
    longint ref_edges;

    initial ref_clk = 1'b0;

    always begin
        wait (ref_run);
        ref_start = $realtime;
        ref_edges = 0;
        while (ref_run) begin
            ref_clk = ~ref_clk;
            ref_edges++;
            #(ref_start + ref_edges * reference_period_ns / 2.0 - $realtime);
        end
        ref_clk = 1'b0;
    end

    klavet_logic logic_top (
        .ref_clk   (ref_clk),
        .rst_n     (rst_n),
        .psel      (psel),
        .penable   (penable),
        .pwrite    (pwrite),
        .paddr     (paddr),
        .pwdata    (pwdata),
        .prdata    (prdata),
        .pready    (pready),
        .pslverr   (pslverr),
        .locked    (locked),
        .irq       (irq),
        .band      (band),
        .trim      (trim),
        .pump_en   (pump_en),
        .preset_en (preset_en),
        .preset_search (preset_search),
        .tap       (tap),
        .cmp       (cmp),
        .osc_en    (osc_en),
        .div_en    (div_en),
        .pfd_hold  (pfd_hold),
        .div_clk   (div_clk),
        .ratio     (ratio)
    );

    model_analog analog (
        .ref_clk       (ref_clk),
        .band          (band),
        .trim          (trim),
        .pump_en       (pump_en),
        .preset_en     (preset_en),
        .preset_search (preset_search),
        .tap           (tap),
        .cmp           (cmp),
        .osc_en        (osc_en),
        .div_en        (div_en),
        .pfd_hold      (pfd_hold),
        .div_clk       (div_clk),
        .ratio         (ratio),
        .node_a        (node_a),
        .vtune         (vtune),
        .f_osc         (f_osc),
        .phase_error_s (phase_error_s)
    );

    model_assertions checks (
        .locked        (locked),
        .pump_en       (pump_en),
        .trim          (trim),
        .node_a        (node_a),
        .updates       (analog.updates),
        .ratio_samples (analog.divider.samples),
        .sampled_ratio (analog.divider.sampled_ratio)
    );

endmodule
