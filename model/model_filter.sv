// Loop filter with the pump's memory and the oscillator's gate network, stepped exactly in their modes.
`timescale 1ns / 1fs

// Sums over the decaying modes, written out because loops and function calls cost more than
// the arithmetic in the simulator. Modes past active_modes have no weight on anything the loop
// reads and are skipped.
`define MODE_SUM(weight, dt) \
    (weight``_1 * $exp(rate_1 * (dt)) + weight``_2 * $exp(rate_2 * (dt)) \
     + (active_modes > 2 ? weight``_3 * $exp(rate_3 * (dt)) : 0.0) \
     + (active_modes > 3 ? weight``_4 * $exp(rate_4 * (dt)) : 0.0))
`define STATE(row) \
    (eigenvector[mode][row][0] * (amplitude_0 + drive_0 * dt) \
     + eigenvector[mode][row][1] * (e1 + relaxed_1) + eigenvector[mode][row][2] * (e2 + relaxed_2) \
     + eigenvector[mode][row][3] * (e3 + relaxed_3) + eigenvector[mode][row][4] * (e4 + relaxed_4))
`define MODAL(row) \
    (eigenvector_inverse[mode][row][0] * c1_v + eigenvector_inverse[mode][row][1] * node_a_v \
     + eigenvector_inverse[mode][row][2] * vtune_v \
     + (active_modes > 2 ? eigenvector_inverse[mode][row][3] * memory_v \
                           + eigenvector_inverse[mode][row][4] * gate_v : 0.0))
`define OFFSET(row) \
    (eigenvector[mode][row][0] * amplitude_0 + eigenvector[mode][row][1] * relaxed_1 \
     + eigenvector[mode][row][2] * relaxed_2 + eigenvector[mode][row][3] * relaxed_3 \
     + eigenvector[mode][row][4] * relaxed_4)

module model_filter;
    import model_parameters::*;

    // The state is v(C1), node A, vtune, the pump's memory state and the gate state. Mode 0
    // of each network is its integrating mode (eigenvalue exactly zero) and modes 1 to 4
    // decay. The modes of an absent memory or gate come last and are not counted in
    // active_modes, and the states they carry alone are then left as they are. With neither,
    // the memory and gate states are not carried at all.
    real c1_v, node_a_v, vtune_v, memory_v, gate_v;    // state at the segment start
    real segment_start;             // ns
    int  mode;                      // 0 node A free with the pump on, 1 held, 2 free with the pump off
    real current;                   // into node A, A
    real rate_1, rate_2, rate_3, rate_4;    // 1/ns

    // Mode k is amplitude_k * exp(rate_k dt) + relaxed_k, mode 0 is amplitude_0 + drive_0 * dt
    real amplitude_0, amplitude_1, amplitude_2, amplitude_3, amplitude_4;
    real drive_0, relaxed_1, relaxed_2, relaxed_3, relaxed_4;

    // Node A, vtune and the oscillator's voltage over the segment are
    // offset + ramp * dt + the sum of weight_k * exp(rate_k dt)
    real a_offset, a_ramp, a_weight_1, a_weight_2, a_weight_3, a_weight_4;
    real t_offset, t_ramp, t_weight_1, t_weight_2, t_weight_3, t_weight_4;
    real e_offset, e_ramp, e_weight_1, e_weight_2, e_weight_3, e_weight_4;
    real quiet_after;               // ns, vtune and the oscillator's voltage then stay within a nanovolt
    int  segment;                   // counts new segments

    task reset_to(input real now, input real volts);
        c1_v = volts;
        node_a_v = volts;
        vtune_v = volts;
        memory_v = volts;
        gate_v = volts;
        mode = 2;
        current = 0.0;
        segment_start = now;
        prepare();
    endtask

    // STATE AT A TIME IN THE SEGMENT
    function real vtune_at(input real now);
        real dt;
        if (now >= quiet_after) return t_offset;
        dt = now - segment_start;
        return t_offset + t_ramp * dt + `MODE_SUM(t_weight, dt);
    endfunction

    function real node_a_at(input real now);
        real dt;
        dt = now - segment_start;
        return a_offset + a_ramp * dt + `MODE_SUM(a_weight, dt);
    endfunction

    // Voltage that sets the oscillator's frequency, vtune through the gate network
    function real effective_at(input real now);
        real dt;
        if (now >= quiet_after) return e_offset;
        dt = now - segment_start;
        return e_offset + e_ramp * dt + `MODE_SUM(e_weight, dt);
    endfunction

    function real effective_integral(input real from, input real to);
        real t0, t1, sum;
        t0 = from - segment_start;
        t1 = to - segment_start;
        sum = e_offset * (t1 - t0) + 0.5 * e_ramp * (t1 * t1 - t0 * t0)
            + e_weight_1 * ($exp(rate_1 * t1) - $exp(rate_1 * t0)) / rate_1
            + e_weight_2 * ($exp(rate_2 * t1) - $exp(rate_2 * t0)) / rate_2;
        if (active_modes > 2) sum += e_weight_3 * ($exp(rate_3 * t1) - $exp(rate_3 * t0)) / rate_3;
        if (active_modes > 3) sum += e_weight_4 * ($exp(rate_4 * t1) - $exp(rate_4 * t0)) / rate_4;
        return sum;
    endfunction

    // The oscillator's voltage stays within a nanovolt from `from` to `to`
    function bit settled(input real from, input real to);
        real drift, dt;
        if (from >= quiet_after) return 1'b1;
        dt = from - segment_start;
        drift = (e_ramp < 0.0 ? -e_ramp : e_ramp) * (to - from)
              + (e_weight_1 < 0.0 ? -e_weight_1 : e_weight_1) * $exp(rate_1 * dt)
              + (e_weight_2 < 0.0 ? -e_weight_2 : e_weight_2) * $exp(rate_2 * dt);
        if (active_modes > 2) drift += (e_weight_3 < 0.0 ? -e_weight_3 : e_weight_3) * $exp(rate_3 * dt);
        if (active_modes > 3) drift += (e_weight_4 < 0.0 ? -e_weight_4 : e_weight_4) * $exp(rate_4 * dt);
        return drift < 1e-9;
    endfunction

    // Memory current that the pump puts into node A while it is on
    function real memory_current_at(input real now);
        real dt, e1, e2, e3, e4;
        dt = now - segment_start;
        e1 = amplitude_1 * $exp(rate_1 * dt);
        e2 = amplitude_2 * $exp(rate_2 * dt);
        e3 = amplitude_3 * $exp(rate_3 * dt);
        e4 = amplitude_4 * $exp(rate_4 * dt);
        return memory_conductance_s * (`STATE(1) - `STATE(3));
    endfunction

    // NEW SEGMENT
    // The state is carried to `now` under the old inputs before the new ones apply. A
    // switching charge lands on C2 as a step, because the pulse that carries it is far
    // shorter than any time constant of the network.
    task restart(input real now, input real new_current, input bit held, input real held_v,
                 input bit pumping, input real kick);
        carry(now);
        if (held) node_a_v = held_v;
        else node_a_v += kick * volts_per_coulomb;
        mode = held ? 1 : pumping ? 0 : 2;
        current = new_current;
        prepare();
    endtask

    task carry(input real now);
        real dt, e1, e2, e3, e4;
        dt = now - segment_start;
        e1 = amplitude_1 * $exp(rate_1 * dt);
        e2 = amplitude_2 * $exp(rate_2 * dt);
        e3 = active_modes > 2 ? amplitude_3 * $exp(rate_3 * dt) : 0.0;
        e4 = active_modes > 3 ? amplitude_4 * $exp(rate_4 * dt) : 0.0;
        c1_v = `STATE(0);
        node_a_v = `STATE(1);
        vtune_v = `STATE(2);
        if (active_modes > 2) begin
            memory_v = `STATE(3);
            gate_v = `STATE(4);
        end
        segment_start = now;
    endtask

    // SEGMENT COEFFICIENTS
    task prepare();
        real gain;
        gain = (mode != 1) ? volts_per_amp_ns * current : 0.0;
        rate_1 = eigenvalue[mode][1];
        rate_2 = eigenvalue[mode][2];
        rate_3 = eigenvalue[mode][3];
        rate_4 = eigenvalue[mode][4];

        // modes relax to -drive / rate, where drive is their share of the current
        amplitude_0 = `MODAL(0);
        drive_0 = eigenvector_inverse[mode][0][1] * gain;
        relaxed_1 = -eigenvector_inverse[mode][1][1] * gain / rate_1;
        relaxed_2 = -eigenvector_inverse[mode][2][1] * gain / rate_2;
        amplitude_1 = `MODAL(1) - relaxed_1;
        amplitude_2 = `MODAL(2) - relaxed_2;
        relaxed_3 = 0.0;
        amplitude_3 = 0.0;
        relaxed_4 = 0.0;
        amplitude_4 = 0.0;
        if (active_modes > 2) begin
            relaxed_3 = -eigenvector_inverse[mode][3][1] * gain / rate_3;
            amplitude_3 = `MODAL(3) - relaxed_3;
        end
        if (active_modes > 3) begin
            relaxed_4 = -eigenvector_inverse[mode][4][1] * gain / rate_4;
            amplitude_4 = `MODAL(4) - relaxed_4;
        end

        a_offset   = `OFFSET(1);
        a_ramp     = eigenvector[mode][1][0] * drive_0;
        a_weight_1 = eigenvector[mode][1][1] * amplitude_1;
        a_weight_2 = eigenvector[mode][1][2] * amplitude_2;
        a_weight_3 = eigenvector[mode][1][3] * amplitude_3;
        a_weight_4 = eigenvector[mode][1][4] * amplitude_4;
        t_offset   = `OFFSET(2);
        t_ramp     = eigenvector[mode][2][0] * drive_0;
        t_weight_1 = eigenvector[mode][2][1] * amplitude_1;
        t_weight_2 = eigenvector[mode][2][2] * amplitude_2;
        t_weight_3 = eigenvector[mode][2][3] * amplitude_3;
        t_weight_4 = eigenvector[mode][2][4] * amplitude_4;

        // the gate network passes gate_direct of vtune at once and the rest through its state
        e_offset   = gate_direct * t_offset + (1.0 - gate_direct) * `OFFSET(4);
        e_ramp     = gate_direct * t_ramp + (1.0 - gate_direct) * eigenvector[mode][4][0] * drive_0;
        e_weight_1 = gate_direct * t_weight_1 + (1.0 - gate_direct) * eigenvector[mode][4][1] * amplitude_1;
        e_weight_2 = gate_direct * t_weight_2 + (1.0 - gate_direct) * eigenvector[mode][4][2] * amplitude_2;
        e_weight_3 = gate_direct * t_weight_3 + (1.0 - gate_direct) * eigenvector[mode][4][3] * amplitude_3;
        e_weight_4 = gate_direct * t_weight_4 + (1.0 - gate_direct) * eigenvector[mode][4][4] * amplitude_4;

        segment++;
        quiet_after = 1e30;
        if (t_ramp == 0.0 && e_ramp == 0.0)
            quiet_after = segment_start + quiet_time(t_weight_1, e_weight_1, rate_1)
                        + quiet_time(t_weight_2, e_weight_2, rate_2)
                        + quiet_time(t_weight_3, e_weight_3, rate_3)
                        + quiet_time(t_weight_4, e_weight_4, rate_4);
    endtask

    function real quiet_time(input real first, input real second, input real rate);
        real size;
        first = first < 0.0 ? -first : first;
        second = second < 0.0 ? -second : second;
        size = first > second ? first : second;
        return size > 1e-10 ? $ln(size / 1e-10) / -rate : 0.0;
    endfunction

endmodule

`undef MODE_SUM
`undef STATE
`undef MODAL
`undef OFFSET
