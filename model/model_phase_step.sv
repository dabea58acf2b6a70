// Closed loop started from given codes, filter state and phase error, with the modulator alone.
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

    localparam real FIRST_REF = 60.0;   // ns, first reference edge, after up to 8 early divider edges

    real phase_error_ns, release_time, enable_time, period;
    real pump_lead_ns;
    real release_cycles;            // oscillator cycles from release to the compared edge
    real c1_start_v, node_a_start_v, vtune_start_v;
    bit  filter_given;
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
        if (!$value$plusargs("release_cycles=%f", release_cycles)) release_cycles = 0.0;
        pump_lead_ns = $value$plusargs("pump_lead_ns=%f", pump_lead_ns) ? pump_lead_ns : 0.1;
        filter_given = $value$plusargs("c1_v=%f", c1_start_v);
        if (filter_given != $value$plusargs("node_a_v=%f", node_a_start_v)
                || filter_given != $value$plusargs("vtune_v=%f", vtune_start_v))
            $fatal(1, "phase step: +c1_v, +node_a_v and +vtune_v go together");
        ref_clk = 0;
        rst_n = 0;
        pump_en = 0;
        pfd_hold = 1;
        div_en = 0;
        osc_en = 1;
    end

    // START
    // The oscillator runs at a constant frequency until the pump is enabled, so the compared
    // edge falls exactly phase_error_ns after the second reference edge. The divider may run
    // some edges before it with the detector held, so that the modulator has the same history
    // as in the transistor run. A given filter state is held at its vtune until then and
    // loaded whole with the pump, because an unbalanced network would relax before the step.
    initial begin
        #0.5;
        if (filter_given) load_filter(vtune_start_v, vtune_start_v, vtune_start_v);
        #0.5;
        period = reference_period_ns;
        if (release_cycles == 0.0) release_cycles = prescale * ratio_int;
        release_time = FIRST_REF + period + phase_error_ns - divider_delay_ns
                     - release_cycles / analog.oscillator.frequency_at($realtime);
        if (release_time < 2.0) $fatal(1, "phase step: phase error too early for the start");
        enable_time = FIRST_REF + period + (phase_error_ns < 0.0 ? phase_error_ns : 0.0)
                    - pump_lead_ns;
        #(release_time - $realtime) rst_n = 1;
        div_en = 1;
        #(enable_time - $realtime);
        // The load's own update must be checked before the pump is enabled, because the
        // trim assertion only takes the closed trim on the enable edge.
        if (filter_given) begin
            load_filter(c1_start_v, node_a_start_v, vtune_start_v);
            #0;
        end
        pfd_hold = 0;
        pump_en = 1;
    end

    task load_filter(input real c1_v, input real node_a_v, input real vtune_v);
        analog.oscillator.advance($realtime);
        analog.filter.carry($realtime);
        analog.filter.c1_v = c1_v;
        analog.filter.node_a_v = node_a_v;
        analog.filter.vtune_v = vtune_v;
        analog.filter.memory_v = node_a_v;
        analog.filter.gate_v = vtune_v;
        analog.filter.prepare();
        analog.update();
    endtask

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
