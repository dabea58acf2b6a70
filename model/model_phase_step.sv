// Closed loop started from given codes, node A voltage and phase error, with the modulator alone.
`timescale 1ns / 1fs
module model_phase_step;
    import model_parameters::*;

    logic       ref_clk, rst_n, cmp, div_clk;
    logic [4:0] band, ratio, ratio_int;
    logic [5:0] trim;
    logic       pump_en, osc_en, div_en, pfd_hold, spread_en, start_down;
    logic [23:0] ratio_frac;
    logic [15:0] start_count;
    real node_a, vtune, f_osc, phase_error_s;

    localparam real FIRST_REF = 20.0;   // ns, first reference edge

    real phase_error_ns, release_time, enable_time, period;
    int  cycles, value;

    model_analog analog (
        .ref_clk(ref_clk), .band(band), .trim(trim), .pump_en(pump_en), .preset_en(1'b0),
        .tap(5'd8), .cmp(cmp), .osc_en(osc_en), .div_en(div_en), .pfd_hold(pfd_hold),
        .div_clk(div_clk), .ratio(ratio), .node_a(node_a), .vtune(vtune), .f_osc(f_osc),
        .phase_error_s(phase_error_s)
    );

    klavet_modulator modulator (
        .div_clk(div_clk), .rst_n(rst_n), .spread_en(spread_en), .ratio_int(ratio_int),
        .ratio_frac(ratio_frac), .spread_step(16'd419), .spread_half(16'd2400),
        .start_count(start_count), .start_down(start_down), .ratio(ratio)
    );

    model_assertions checks (
        .locked(1'b1), .pump_en(pump_en), .trim(trim), .node_a(node_a),
        .updates(analog.updates), .ratio_samples(analog.divider.samples),
        .sampled_ratio(analog.divider.sampled_ratio)
    );

    // SETTINGS
    initial begin
        if (!$value$plusargs("band=%d", value)) $fatal(1, "phase step: +band is missing");
        band = value;
        if (!$value$plusargs("trim=%d", value)) $fatal(1, "phase step: +trim is missing");
        trim = value;
        if (!$value$plusargs("cycles=%d", cycles)) $fatal(1, "phase step: +cycles is missing");
        if (!$value$plusargs("phase_error_ns=%f", phase_error_ns))
            $fatal(1, "phase step: +phase_error_ns is missing");
        ratio_int = $value$plusargs("ratio_int=%d", value) ? value : 12;
        ratio_frac = $value$plusargs("ratio_frac=%d", value) ? value : 0;
        spread_en = $value$plusargs("spread=%d", value) ? value : 0;
        start_count = $value$plusargs("start_count=%d", value) ? value : 0;
        start_down = $value$plusargs("start_down=%d", value) ? value : 1;
        ref_clk = 0;
        rst_n = 0;
        pump_en = 0;
        pfd_hold = 1;
        div_en = 0;
        osc_en = 1;
    end

    // START
    // The oscillator runs at a constant frequency until the divider is released, so its
    // first edge falls exactly phase_error_ns after the second reference edge.
    initial begin
        #1;
        period = reference_period_ns;
        release_time = FIRST_REF + period + phase_error_ns - divider_delay_ns
                     - prescale * ratio_int / analog.oscillator.frequency_at($realtime);
        if (release_time < 2.0) $fatal(1, "phase step: phase error too early for the start");
        enable_time = FIRST_REF + period + (phase_error_ns < 0.0 ? phase_error_ns : 0.0) - 0.1;
        #(release_time - $realtime) rst_n = 1;
        div_en = 1;
        #(enable_time - $realtime);
        pfd_hold = 0;
        pump_en = 1;
    end

    // REFERENCE
    initial begin
        #(FIRST_REF);
        for (longint half = 0; half < 2 * (cycles + 2); half++) begin
            ref_clk = ~ref_clk;
            #(FIRST_REF + (half + 1) * reference_period_ns / 2.0 - $realtime);
        end
        $finish;
    end

endmodule
