// Loop filter (R1 C1 parallel to C2, R3 into C3 and the vtune load) stepped exactly in its own modes.
`timescale 1ns / 1fs
module model_filter;
    import model_parameters::*;

    // Mode 0 of each network is its integrating mode (eigenvalue exactly zero), and modes 1
    // and 2 decay. The arithmetic is written out, because loops cost more than the sums in
    // the simulator.
    real c1_v, node_a_v, vtune_v;   // state at the segment start
    real segment_start;             // ns
    int  mode;                      // 0 node A free, 1 node A held
    real current;                   // into node A, A
    real rate_1, rate_2;            // decaying eigenvalues, 1/ns

    // Node x over the segment is offset + ramp * dt + weight_1 * exp(rate_1 dt) + weight_2 * exp(rate_2 dt)
    real c1_offset, c1_ramp, c1_weight_1, c1_weight_2;
    real a_offset, a_ramp, a_weight_1, a_weight_2;
    real t_offset, t_ramp, t_weight_1, t_weight_2;
    real quiet_after;               // ns, vtune then stays at t_offset within a nanovolt
    int  segment;                   // counts new segments

    task reset_to(input real now, input real volts);
        c1_v = volts;
        node_a_v = volts;
        vtune_v = volts;
        mode = 0;
        current = 0.0;
        segment_start = now;
        prepare();
    endtask

    // STATE AT A TIME IN THE SEGMENT
    function real vtune_at(input real now);
        real dt;
        if (now >= quiet_after) return t_offset;
        dt = now - segment_start;
        return t_offset + t_ramp * dt + t_weight_1 * $exp(rate_1 * dt) + t_weight_2 * $exp(rate_2 * dt);
    endfunction

    function real vtune_integral(input real from, input real to);
        real t0, t1;
        t0 = from - segment_start;
        t1 = to - segment_start;
        return t_offset * (t1 - t0) + 0.5 * t_ramp * (t1 * t1 - t0 * t0)
             + t_weight_1 * ($exp(rate_1 * t1) - $exp(rate_1 * t0)) / rate_1
             + t_weight_2 * ($exp(rate_2 * t1) - $exp(rate_2 * t0)) / rate_2;
    endfunction

    function real node_a_at(input real now);
        real dt;
        dt = now - segment_start;
        return a_offset + a_ramp * dt + a_weight_1 * $exp(rate_1 * dt) + a_weight_2 * $exp(rate_2 * dt);
    endfunction

    function real c1_at(input real now);
        real dt;
        dt = now - segment_start;
        return c1_offset + c1_ramp * dt + c1_weight_1 * $exp(rate_1 * dt) + c1_weight_2 * $exp(rate_2 * dt);
    endfunction

    // vtune stays within a nanovolt from `from` to `to`
    function bit settled(input real from, input real to);
        real drift, dt;
        if (from >= quiet_after) return 1'b1;
        dt = from - segment_start;
        drift = (t_ramp < 0.0 ? -t_ramp : t_ramp) * (to - from)
              + (t_weight_1 < 0.0 ? -t_weight_1 : t_weight_1) * $exp(rate_1 * dt)
              + (t_weight_2 < 0.0 ? -t_weight_2 : t_weight_2) * $exp(rate_2 * dt);
        return drift < 1e-9;
    endfunction

    // NEW SEGMENT
    // The state is carried to `now` under the old inputs before the new ones apply.
    task restart(input real now, input real new_current, input bit held, input real held_v);
        carry(now);
        if (held) node_a_v = held_v;
        mode = held ? 1 : 0;
        current = new_current;
        prepare();
    endtask

    // Switching charge lands on C2 as a step, because the pulse that carries it is far
    // shorter than any time constant of the network.
    task inject(input real now, input real charge);
        carry(now);
        if (mode == 0) node_a_v += charge * volts_per_coulomb;
        prepare();
    endtask

    task carry(input real now);
        real c1_now, a_now, t_now;
        c1_now = c1_at(now);
        a_now = node_a_at(now);
        t_now = vtune_at(now);
        c1_v = c1_now;
        node_a_v = a_now;
        vtune_v = t_now;
        segment_start = now;
    endtask

    // SEGMENT COEFFICIENTS
    task prepare();
        real modal_0, modal_1, modal_2, drive_0, drive_1, drive_2, gain;
        modal_0 = eigenvector_inverse[mode][0][0] * c1_v + eigenvector_inverse[mode][0][1] * node_a_v
                + eigenvector_inverse[mode][0][2] * vtune_v;
        modal_1 = eigenvector_inverse[mode][1][0] * c1_v + eigenvector_inverse[mode][1][1] * node_a_v
                + eigenvector_inverse[mode][1][2] * vtune_v;
        modal_2 = eigenvector_inverse[mode][2][0] * c1_v + eigenvector_inverse[mode][2][1] * node_a_v
                + eigenvector_inverse[mode][2][2] * vtune_v;
        gain = (mode == 0) ? volts_per_amp_ns * current : 0.0;
        drive_0 = eigenvector_inverse[mode][0][1] * gain;
        drive_1 = eigenvector_inverse[mode][1][1] * gain;
        drive_2 = eigenvector_inverse[mode][2][1] * gain;
        rate_1 = eigenvalue[mode][1];
        rate_2 = eigenvalue[mode][2];

        // modal 0 integrates, modes 1 and 2 relax to -drive / rate
        c1_offset   = eigenvector[mode][0][0] * modal_0 - eigenvector[mode][0][1] * drive_1 / rate_1
                    - eigenvector[mode][0][2] * drive_2 / rate_2;
        c1_ramp     = eigenvector[mode][0][0] * drive_0;
        c1_weight_1 = eigenvector[mode][0][1] * (modal_1 + drive_1 / rate_1);
        c1_weight_2 = eigenvector[mode][0][2] * (modal_2 + drive_2 / rate_2);
        a_offset    = eigenvector[mode][1][0] * modal_0 - eigenvector[mode][1][1] * drive_1 / rate_1
                    - eigenvector[mode][1][2] * drive_2 / rate_2;
        a_ramp      = eigenvector[mode][1][0] * drive_0;
        a_weight_1  = eigenvector[mode][1][1] * (modal_1 + drive_1 / rate_1);
        a_weight_2  = eigenvector[mode][1][2] * (modal_2 + drive_2 / rate_2);
        t_offset    = eigenvector[mode][2][0] * modal_0 - eigenvector[mode][2][1] * drive_1 / rate_1
                    - eigenvector[mode][2][2] * drive_2 / rate_2;
        t_ramp      = eigenvector[mode][2][0] * drive_0;
        t_weight_1  = eigenvector[mode][2][1] * (modal_1 + drive_1 / rate_1);
        t_weight_2  = eigenvector[mode][2][2] * (modal_2 + drive_2 / rate_2);

        segment++;
        quiet_after = 1e30;
        if (t_ramp == 0.0)
            quiet_after = segment_start + quiet_time(t_weight_1, rate_1) + quiet_time(t_weight_2, rate_2);
    endtask

    function real quiet_time(input real weight, input real rate);
        real size;
        size = weight < 0.0 ? -weight : weight;
        return size > 1e-10 ? $ln(size / 1e-10) / -rate : 0.0;
    endfunction

endmodule
