// LC oscillator as a phase accumulator on the measured tuning curve of its band.
`timescale 1ns / 1fs
module model_oscillator;
    import model_parameters::*;

    real phase;                 // oscillator cycles at phase_time
    real phase_time;            // ns
    real target;                // cycles at the divider's next internal edge
    bit  armed;
    int  generation;
    int  active_band;
    bit  running;
    int  curve_set;             // 1 during calibration
    int  extrapolations;        // evaluations outside the measured tuning range
    event reached;

    // Knots of the band in use, copied out of the parameter tables for speed
    int  last;
    real knot_v [MAX_POINTS];
    real knot_f [MAX_POINTS];
    real knot_d [MAX_POINTS];
    real local_slope;           // GHz/V, at the last frequency_ghz call

    // Frequency while vtune is quiet, kept for the filter segment it was found in
    real quiet_frequency;
    int  quiet_segment = -1;

    // TUNING CURVE
    // Monotone cubic Hermite between the measured points, straight beyond them with the end
    // slopes. Points outside are counted, so that a run on an extrapolated curve shows.
    function real frequency_ghz(input real volts);
        int  k;
        real h, s, d0, d1, c2, c3;
        if (volts <= knot_v[0]) begin
            if (volts < knot_v[0] - 1e-6) extrapolations++;
            local_slope = knot_d[0];
            return knot_f[0] + knot_d[0] * (volts - knot_v[0]);
        end
        if (volts >= knot_v[last]) begin
            if (volts > knot_v[last] + 1e-6) extrapolations++;
            local_slope = knot_d[last];
            return knot_f[last] + knot_d[last] * (volts - knot_v[last]);
        end
        k = 0;
        while (volts > knot_v[k+1]) k++;
        h = knot_v[k+1] - knot_v[k];
        s = (volts - knot_v[k]) / h;
        d0 = knot_d[k] * h;
        d1 = knot_d[k+1] * h;
        c2 = 3.0 * (knot_f[k+1] - knot_f[k]) - 2.0 * d0 - d1;
        c3 = 2.0 * (knot_f[k] - knot_f[k+1]) + d0 + d1;
        local_slope = (d0 + s * (2.0 * c2 + 3.0 * s * c3)) / h;
        return knot_f[k] + s * (d0 + s * (c2 + s * c3));
    endfunction

    function real frequency_at(input real now);
        if (!running) return 0.0;
        if (now >= filter.quiet_after) return quiet_rate();
        return frequency_ghz(filter.effective_at(now));
    endfunction

    function real quiet_rate();
        if (quiet_segment != filter.segment) begin
            quiet_frequency = frequency_ghz(filter.e_offset);
            quiet_segment = filter.segment;
        end
        return quiet_frequency;
    endfunction

    // PHASE
    // The curve is taken as its tangent at the middle of each piece of at most 3.5 ns, and
    // vtune is integrated exactly. The curvature left out is below 1e-4 cycles a reference
    // period at the vtune slew of a locked loop.
    function real cycles_between(input real from, input real to);
        int  pieces;
        real width, start, middle, volts, sum;
        if (!running || to <= from) return 0.0;
        if (from >= filter.quiet_after) return quiet_rate() * (to - from);
        if (filter.settled(from, to)) return frequency_ghz(filter.effective_at(from)) * (to - from);
        pieces = $rtoi((to - from) / 3.5) + 1;
        width = (to - from) / pieces;
        sum = 0.0;
        for (int p = 0; p < pieces; p++) begin
            start = from + p * width;
            middle = start + 0.5 * width;
            volts = filter.effective_at(middle);
            sum += frequency_ghz(volts) * width
                 + local_slope * (filter.effective_integral(start, start + width) - volts * width);
        end
        return sum;
    endfunction

    task advance(input real now);
        phase += cycles_between(phase_time, now);
        phase_time = now;
    endtask

    // INPUTS, TAKEN ONLY AFTER THE PHASE HAS BEEN CARRIED TO THE PRESENT
    task take(input int band, input bit enable, input int set);
        running = enable;
        quiet_segment = -1;
        if (band != active_band || set != curve_set || last == 0) begin
            active_band = band;
            curve_set = set;
            last = points[set] - 1;
            for (int k = 0; k <= last; k++) begin
                knot_v[k] = tune_v[set][k];
                knot_f[k] = freq_ghz[set][band][k];
                knot_d[k] = slope_ghz_per_v[set][band][k];
            end
        end
    endtask

    // NEXT INTERNAL DIVIDER EDGE
    // Newton on the phase. The first step integrates from the present, later steps add only
    // the short stretch they move the edge by, so no event is spent on single cycles.
    task arm(input real cycles);
        target = cycles;
        armed = 1;
        schedule();
    endtask

    // After a new target or a change of vtune's course the edge is solved only once it may be near.
    // The check waits for the remaining cycles at 1.25 times the present frequency, which
    // the loop cannot reach within one divider period, so the pump's pulses that follow a
    // divider edge cost one solution instead of one each.
    task schedule();
        real now, need, rate;
        generation++;
        if (!armed || !running) return;
        now = $realtime;
        advance(now);
        need = target - phase;
        rate = frequency_at(now);
        if (filter.settled(now, now + 2.0 * need / rate)) begin
            fork
                fire(need > 0.0 ? need / rate : 0.0, generation);
            join_none
        end else if (need < 4.0 * prescale) begin
            find_edge();
        end else begin
            fork
                check(need / (1.25 * rate), generation);
            join_none
        end
    endtask

    task find_edge();
        real now, need, edge_time, reached_cycles, rate, moved_rate, step;
        generation++;
        if (!armed || !running) return;
        now = $realtime;
        advance(now);
        need = target - phase;
        edge_time = now;
        if (need > 0.0) begin
            edge_time = now + need / frequency_ghz(filter.effective_at(now));
            reached_cycles = cycles_between(now, edge_time);
            rate = frequency_ghz(filter.effective_at(edge_time));
            for (int i = 0; i < 20; i++) begin
                step = (need - reached_cycles) / rate;
                if (edge_time + step < now) step = now - edge_time;
                moved_rate = frequency_ghz(filter.effective_at(edge_time + step));
                reached_cycles += 0.5 * (rate + moved_rate) * step;
                edge_time += step;
                rate = moved_rate;
                if (step < 1e-8 && step > -1e-8) break;
            end
        end
        fork
            fire(edge_time - now, generation);
        join_none
    endtask

    task automatic check(input real delay, input int tag);
        #(delay);
        if (tag == generation) find_edge();
    endtask

    task automatic fire(input real delay, input int tag);
        #(delay);
        if (tag == generation) begin
            armed = 0;
            -> reached;
        end
    endtask

endmodule
