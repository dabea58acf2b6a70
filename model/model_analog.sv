// Analog part of the loop around the logic, with the events between its blocks.
`timescale 1ns / 1fs
module model_analog (
    input  logic       ref_clk,
    input  logic [4:0] band,
    input  logic [5:0] trim,
    input  logic       pump_en,
    input  logic       preset_en,
    input  logic       preset_search = 1'b0,
    input  logic [4:0] tap,
    output logic       cmp,
    input  logic       osc_en,
    input  logic       div_en,
    input  logic       pfd_hold,
    output logic       div_clk,
    input  logic [4:0] ratio,
    output real        node_a,
    output real        vtune,
    output real        f_osc,           // Hz
    output real        phase_error_s
);
    import model_parameters::*;

    logic up, dn;
    logic holds;
    real  held_v;
    real  current_a, kick_c;
    real  comparator_vtune;
    bit   pump_open, rail_high, rail_low;
    bit   calibrating;
    int   log_fd;
    bit   logging;                  // edges are written to log_fd
    int   updates;
    bit   ready;

    // MONITORS (cleared by monitor_reset)
    real node_a_min, node_a_max;
    real vtune_sum;
    int  vtune_samples;

    model_filter filter ();
    model_oscillator oscillator ();
    model_divider divider (.enable(div_en), .ratio(ratio), .div_clk(div_clk));
    model_pfd pfd (.ref_clk(ref_clk), .div_clk(div_clk), .hold(pfd_hold), .up(up), .dn(dn));
    model_pump pump (.enable(pump_en), .up(up), .dn(dn), .code(trim), .open(pump_open),
                     .current_a(current_a), .kick_c(kick_c));
    model_preset preset (.enable(preset_en), .search(preset_search), .tap(tap),
                         .vtune(comparator_vtune), .rail_high(rail_high), .rail_low(rail_low),
                         .cmp(cmp), .holds(holds), .held_v(held_v));

    // PARAMETERS AND TEST HOOKS
    initial begin
        string path;
        if (!$value$plusargs("params=%s", path)) $fatal(1, "model: +params=FILE is missing");
        load(path, 0);
        calibrating = 0;
        if ($value$plusargs("calibrate_params=%s", path)) begin
            load(path, 1);
            calibrating = 1;
        end
        pump_open = $test$plusargs("pump_open");
        rail_high = $test$plusargs("rail_high");
        rail_low = $test$plusargs("rail_low");
        log_fd = 0;
        if ($value$plusargs("log=%s", path)) begin
            log_fd = $fopen(path, "w");
            if (log_fd == 0) $fatal(1, "model: cannot write %s", path);
            logging = !$test$plusargs("log_later");
        end
        filter.reset_to(0.0, initial_v);
        oscillator.take(0, 0, calibrating);
        monitor_reset();
        phase_error_s = 0.0;
        ready = 1;
        update(0.0);
        start_divider();
    end

    // CONTINUOUS STATE
    // Every change of an input of the filter or oscillator carries the phase and the filter
    // to the present under the old inputs before the new ones take effect.
    always @(current_a, holds, held_v, band, osc_en, calibrating) if (ready) update(0.0);
    always @(pump.kicked) if (ready) update(kick_c);

    task update(input real kick);
        real now;
        now = $realtime;
        oscillator.advance(now);
        if (kick != 0.0) filter.inject(now, kick);
        else filter.restart(now, current_a, holds, held_v);
        oscillator.take(band, osc_en, calibrating);
        oscillator.schedule();
        record(filter.node_a_v, filter.vtune_v);
    endtask

    task observe(input real now);
        record(filter.node_a_at(now), filter.vtune_at(now));
    endtask

    task record(input real node_a_now, input real vtune_now);
        node_a = node_a_now;
        vtune = vtune_now;
        comparator_vtune = vtune;
        if (node_a < node_a_min) node_a_min = node_a;
        if (node_a > node_a_max) node_a_max = node_a;
        updates++;
    endtask

    task monitor_reset();
        oscillator.extrapolations = 0;
        node_a_min = 1e9;
        node_a_max = -1e9;
        vtune_sum = 0.0;
        vtune_samples = 0;
    endtask

    // Calibration curves apply until the loop first closes
    always @(posedge pump_en) calibrating = 0;

    // DIVIDER
    always @(oscillator.reached) begin
        divider.internal_edge(oscillator.target, oscillator.frequency_at($realtime));
        if (divider.running) oscillator.arm(divider.next_edge);
    end

    always @(posedge div_en, posedge osc_en) if (ready) start_divider();

    task start_divider();
        if (div_en && osc_en && !divider.running && !oscillator.armed) begin
            oscillator.advance($realtime);
            divider.start(oscillator.phase);
            oscillator.arm(divider.next_edge);
        end
    endtask

    // REFERENCE EDGES
    always @(posedge ref_clk) begin
        observe($realtime);
        f_osc = oscillator.frequency_at($realtime) * 1e9;
        vtune_sum += vtune;
        vtune_samples++;
        if (logging) begin
            oscillator.advance($realtime);
            $fdisplay(log_fd, "R %.7f %.9f", $realtime, oscillator.phase);
        end
    end

    always @(negedge ref_clk) if (ready) comparator_vtune = filter.vtune_at($realtime);

    always @(posedge div_clk)
        if (logging) $fdisplay(log_fd, "D %.7f %0d", $realtime, divider.period_ratio);

    always @(pfd.phase_error_s) phase_error_s = pfd.phase_error_s;

endmodule
