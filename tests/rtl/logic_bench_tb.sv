// Self-checking cases of the logic closed around the loop model, one case a run.
module logic_bench_tb;
    timeunit 1ns;
    timeprecision 1fs;

    localparam logic [5:0] CTRL         = 6'd0;
    localparam logic [5:0] RATIO        = 6'd1;
    localparam logic [5:0] SPREAD       = 6'd2;
    localparam logic [5:0] CAL_K        = 6'd3;
    localparam logic [5:0] CAL_WINDOW   = 6'd4;
    localparam logic [5:0] CAL_FLOOR    = 6'd5;
    localparam logic [5:0] CAL_OVERRIDE = 6'd6;
    localparam logic [5:0] STATUS       = 6'd8;
    localparam logic [5:0] STATUS_COUNT = 6'd9;

    localparam logic [31:0] ENABLE    = 32'h01;
    localparam logic [31:0] STANDBY   = 32'h02;
    localparam logic [31:0] SPREAD_ON = 32'h04;
    localparam logic [31:0] AUTO      = 32'h10;

    logic        rst_n, ref_run, ref_clk;
    logic        psel, penable, pwrite;
    logic [5:0]  paddr;
    logic [31:0] pwdata, prdata;
    logic        pready, pslverr, locked, irq;

    klavet_model model (
        .rst_n   (rst_n),
        .ref_run (ref_run),
        .ref_clk (ref_clk),
        .psel    (psel),
        .penable (penable),
        .pwrite  (pwrite),
        .paddr   (paddr),
        .pwdata  (pwdata),
        .prdata  (prdata),
        .pready  (pready),
        .pslverr (pslverr),
        .locked  (locked),
        .irq     (irq)
    );

    string case_name, label;
    int    failures;

    // CHECKS
    task automatic check(input string name, input bit ok, input string detail);
        $display("CHECK %s.%s %s %s", label, name, ok ? "PASS" : "FAIL", detail);
        if (!ok) failures++;
    endtask

    // APB
    task automatic apb(input bit write, input logic [5:0] address, input logic [31:0] data,
                       output logic [31:0] read, output logic error);
        @(negedge ref_clk);
        psel    = 1'b1;
        pwrite  = write;
        paddr   = address;
        pwdata  = data;
        penable = 1'b0;
        @(negedge ref_clk);
        penable = 1'b1;
        #1;
        read  = prdata;
        error = pslverr;
        @(posedge ref_clk);
        #1;
        psel    = 1'b0;
        penable = 1'b0;
        pwrite  = 1'b0;
    endtask

    task automatic write_register(input logic [5:0] address, input logic [31:0] data);
        logic [31:0] unused;
        logic        error;
        apb(1'b1, address, data, unused, error);
        if (error) $display("REFUSED write of %h to register %0d", data, address);
    endtask

    task automatic read_register(input logic [5:0] address, output logic [31:0] data);
        logic error;
        apb(1'b0, address, 32'd0, data, error);
    endtask

    task automatic wait_us(input real microseconds);
        #(microseconds * 1000.0);
    endtask

    // EDGE COUNTS
    longint reference_edges, divider_edges;
    real    last_reference_ns, last_divider_ns;

    always @(posedge ref_clk) begin
        reference_edges++;
        last_reference_ns = $realtime;
    end

    always @(posedge model.div_clk) begin
        divider_edges++;
        last_divider_ns = $realtime;
    end

    // COMMANDED RATIO
    // Summed at every divider edge while counting, the fraction included.
    bit  counting, spread_seen;
    real commanded_sum;
    int  commanded_count;

    always @(posedge model.div_clk) if (counting) begin
        commanded_sum += real'(model.logic_top.divider_side.modulator.target) / 16777216.0;
        commanded_count++;
        if (model.logic_top.divider_side.modulator.depth != 0) spread_seen = 1;
    end

    // FREQUENCY ERROR
    // Least-squares slope of the divider edge against its reference edge, sampled at every
    // reference edge while counting. A slope of 1e-6 is 1 ppm of frequency.
    real fit_start, fit_x, fit_y, fit_xx, fit_xy;
    int  fit_n;

    task automatic fit_reset();
        fit_start = $realtime;
        fit_x = 0.0;
        fit_y = 0.0;
        fit_xx = 0.0;
        fit_xy = 0.0;
        fit_n = 0;
    endtask

    always @(posedge ref_clk) if (counting) begin
        real x, y;
        x = $realtime - fit_start;
        y = last_divider_ns - $realtime;
        fit_x += x;
        fit_y += y;
        fit_xx += x * x;
        fit_xy += x * y;
        fit_n++;
    end

    function automatic real fit_slope();
        return (fit_n * fit_xy - fit_x * fit_y) / (fit_n * fit_xx - fit_x * fit_x);
    endfunction

    function automatic real fit_mean();
        return fit_y / fit_n;
    endfunction

    // SETTINGS FROM THE DRIVER
    logic [31:0] ratio_word, override_word;
    bit          spread, use_override;

    // STATUS
    logic [31:0] status_word, count_word;

    function automatic bit status_bit(input int index);
        return status_word[index];
    endfunction

    // Waits for the end of calibration and prints what it chose.
    task automatic calibrate(input real timeout_us, output bit done);
        real start;
        start = $realtime;
        done = 0;
        while ($realtime - start < timeout_us * 1000.0) begin
            wait_us(2.0);
            read_register(STATUS, status_word);
            if (status_word[1] || status_word[2]) break;
        end
        read_register(STATUS, status_word);
        read_register(STATUS_COUNT, count_word);
        $display("RESULT %s band %0d trim %0d difference %0d cal_done %0d cal_fail %0d at %.3f us",
                 label, status_word[12:8], status_word[21:16], $signed(count_word),
                 status_word[1], status_word[2], $realtime / 1000.0);
        done = status_word[1];
    endtask

    task automatic wait_locked(input real timeout_us, output bit ok);
        real start;
        start = $realtime;
        ok = 0;
        while ($realtime - start < timeout_us * 1000.0) begin
            @(posedge ref_clk);
            if (locked === 1'b1) begin
                ok = 1;
                break;
            end
        end
    endtask

    // Starts the logic with the driver's ratio and spread, and calibrates or loads the codes.
    task automatic start(input bit with_override);
        rst_n   = 1'b0;
        ref_run = 1'b1;
        wait_us(0.1);
        rst_n = 1'b1;
        write_register(CTRL, ENABLE | (spread ? SPREAD_ON : 0));
        write_register(RATIO, ratio_word);
        if (with_override && use_override) write_register(CAL_OVERRIDE, override_word);
    endtask

    // LOCK MONITOR
    bit  watching;
    bit  lock_dropped;

    always @(negedge locked) if (watching) lock_dropped = 1;

    // CASES
    task automatic lock_case();
        bit     done, ok;
        real    commanded, error_ppm;
        longint reference_start, divider_start;

        start(1'b0);
        calibrate(900.0, done);
        check("calibrated", done && !status_bit(2), $sformatf("status %h", status_word));
        check("trim_formula",
              status_word[21:16] == trim_of(21755, $signed(count_word)),
              $sformatf("trim %0d difference %0d", status_word[21:16], $signed(count_word)));

        wait_locked(150.0, ok);
        check("locked", ok, $sformatf("locked %b at %.3f us", locked, $realtime / 1000.0));

        // hold lock and measure against the commanded ratio of the same cycles
        watching = 1;
        lock_dropped = 0;
        reference_start = reference_edges;
        divider_start = divider_edges;
        commanded_sum = 0.0;
        commanded_count = 0;
        spread_seen = 0;
        fit_reset();
        counting = 1;
        repeat (3000) @(posedge ref_clk);
        counting = 0;
        watching = 0;
        error_ppm = -fit_slope() * 1e6;
        commanded = 2.0 * 150e6 * commanded_sum / commanded_count;
        $display("RESULT %s commanded %.1f error_ppm %.3f lead %.3f ns", label, commanded,
                 error_ppm, -fit_mean());

        check("lock_held", !lock_dropped && locked === 1'b1 && irq === 1'b0,
              $sformatf("dropped %b irq %b", lock_dropped, irq));
        check("phase_locked",
              (reference_edges - reference_start) - (divider_edges - divider_start) <= 1 &&
              (divider_edges - divider_start) - (reference_edges - reference_start) <= 1,
              $sformatf("reference %0d divider %0d", reference_edges - reference_start,
                        divider_edges - divider_start));
        check("frequency", error_ppm < 10.0 && error_ppm > -10.0, $sformatf("%.2f ppm", error_ppm));
        if (spread) check("spread_running", spread_seen, "");
        else        check("spread_off", !spread_seen, "");
    endtask

    function automatic int trim_of(input int constant, input int difference);
        int code;
        if (difference <= 0) return -1;
        code = (2 * constant + difference) / (2 * difference);
        if (code < 1) code = 1;
        if (code > 63) code = 63;
        return code;
    endfunction

    task automatic failure_case(input bit by_floor);
        bit done;
        bit open_loop;
        if (by_floor) begin
            start(1'b0);
            write_register(CAL_FLOOR, {16'd750, 16'd60000});
            write_register(CAL_WINDOW, {16'd4096, 16'd2048});
        end else begin
            start(1'b0);
        end
        calibrate(900.0, done);
        check("cal_fail", status_bit(2) && !status_bit(1), $sformatf("status %h", status_word));
        if (by_floor)
            check("difference_below_floor",
                  $signed(count_word) > 0 && $signed(count_word) < 60000,
                  $sformatf("difference %0d", $signed(count_word)));
        wait_us(20.0);
        open_loop = model.logic_top.pump_en === 1'b0 && model.logic_top.preset_en === 1'b1 &&
                    model.logic_top.pfd_hold === 1'b1;
        check("irq", irq === 1'b1, $sformatf("irq %b", irq));
        check("loop_open", open_loop,
              $sformatf("pump_en %b preset_en %b pfd_hold %b", model.logic_top.pump_en,
                        model.logic_top.preset_en, model.logic_top.pfd_hold));
        check("not_locked", locked === 1'b0, $sformatf("locked %b", locked));
    endtask

    task automatic reference_loss_case();
        bit  done, ok;
        real stop_ns;
        start(1'b1);
        calibrate(900.0, done);
        wait_locked(150.0, ok);
        check("locked_first", ok, "");
        wait_us(2.0);

        ref_run = 1'b0;
        stop_ns = $realtime;
        wait_us(1.0);
        check("locked_falls", locked === 1'b0, $sformatf("locked %b", locked));
        check("irq_rises", irq === 1'b1, $sformatf("irq %b", irq));
        check("divider_runs", last_divider_ns > stop_ns + 500.0,
              $sformatf("last divider edge %.1f ns after the stop", last_divider_ns - stop_ns));

        ref_run = 1'b1;
        wait_us(2.0);
        read_register(STATUS, status_word);
        check("lost_lock_sticky", status_bit(3), $sformatf("status %h", status_word));
        check("irq_held", irq === 1'b1, $sformatf("irq %b", irq));
    endtask

    task automatic railed_case(input bit with_recal);
        bit  done, ok, ever_locked;
        bit  restarted;
        real closed_ns;
        start(1'b1);
        if (with_recal) write_register(CTRL, ENABLE | (spread ? SPREAD_ON : 0) | AUTO);
        calibrate(900.0, done);
        wait (model.logic_top.pump_en === 1'b1);
        closed_ns = $realtime;
        ever_locked = 0;
        restarted = 0;
        while ($realtime - closed_ns < 40000.0) begin
            @(posedge ref_clk);
            if (locked === 1'b1) ever_locked = 1;
            if (model.logic_top.sequencer.current == 4'd2) restarted = 1;
            if (with_recal && restarted) break;
        end
        read_register(STATUS, status_word);
        if (with_recal) begin
            check("recalibrates", restarted, $sformatf("state %0d", status_word[31:28]));
        end else begin
            check("irq", irq === 1'b1, $sformatf("irq %b", irq));
            check("out_of_window", status_bit(4), $sformatf("status %h", status_word));
            check("never_locked", !ever_locked, "");
        end
    endtask

    task automatic pump_open_case();
        bit  done, ever_locked;
        real closed_ns;
        start(1'b1);
        calibrate(900.0, done);
        wait (model.logic_top.pump_en === 1'b1);
        closed_ns = $realtime;
        ever_locked = 0;
        while ($realtime - closed_ns < 60000.0) begin
            @(posedge ref_clk);
            if (locked === 1'b1) ever_locked = 1;
        end
        read_register(STATUS, status_word);
        check("never_locked", !ever_locked, "");
        check("irq_or_slip", irq === 1'b1 || status_bit(3),
              $sformatf("irq %b status %h", irq, status_word));
    endtask

    // Modulator and spread state, compared across standby
    function automatic logic [127:0] modulator_state();
        return {model.logic_top.divider_side.modulator.spread.count,
                model.logic_top.divider_side.modulator.spread.down,
                model.logic_top.divider_side.modulator.spread.depth,
                model.logic_top.divider_side.modulator.mash.acc1,
                model.logic_top.divider_side.modulator.mash.acc2,
                model.logic_top.divider_side.modulator.mash.acc3,
                model.logic_top.divider_side.modulator.ratio};
    endfunction

    bit  in_standby_states;
    bit  hold_dropped;
    real release_ns, hold_release_ns, release_reference_ns;
    bit  stale_pfd;

    always @(posedge model.logic_top.div_en) release_ns = $realtime;
    always @(negedge model.logic_top.pfd_hold) begin
        hold_release_ns = $realtime;
        release_reference_ns = last_reference_ns;
        stale_pfd = model.analog.up !== 1'b0 || model.analog.dn !== 1'b0;
    end
    always @(negedge model.logic_top.pfd_hold) if (in_standby_states) hold_dropped = 1;

    task automatic standby_case();
        bit           done, ok;
        logic [127:0] saved, resumed;
        logic [15:0]  saved_count;
        real          entry_vtune, held_v, half_step, stop_ns;
        int           held_tap;
        longint       edges_at_stop;

        start(1'b1);
        calibrate(900.0, done);
        wait_locked(150.0, ok);
        check("locked_first", ok, "");
        // run into the spread so that its state is not the reset state
        wait_us(12.0);
        check("spread_running", model.logic_top.divider_side.modulator.spread.depth != 0, "");

        entry_vtune = model.vtune;
        write_register(CTRL, ENABLE | SPREAD_ON | STANDBY);
        wait (model.logic_top.sequencer.current == 4'd10);
        in_standby_states = 1;
        hold_dropped = 0;
        wait (model.logic_top.sequencer.current == 4'd11);
        stop_ns = $realtime;
        edges_at_stop = divider_edges;
        saved = modulator_state();
        saved_count = model.logic_top.divider_side.modulator.spread.count;

        // vtune moves a few mV with the spread between the write and the last comparison
        held_tap = model.logic_top.tap;
        held_v = model_parameters::taps_v[held_tap];
        half_step = (model_parameters::taps_v[16] - model_parameters::taps_v[0]) / 32.0;
        check("tap_nearest_vtune", entry_vtune >= held_v - half_step - 0.005 &&
                                   entry_vtune <= held_v + half_step + 0.005,
              $sformatf("vtune %.4f V, tap %0d at %.4f V", entry_vtune, held_tap, held_v));
        check("preset_holds", model.logic_top.preset_en === 1'b1 && model.logic_top.pump_en === 1'b0,
              $sformatf("preset_en %b pump_en %b", model.logic_top.preset_en, model.logic_top.pump_en));
        check("locked_low", locked === 1'b0, "");

        wait_us(3.0);
        check("divider_stopped", divider_edges == edges_at_stop && model.div_clk === 1'b0,
              $sformatf("%0d edges in standby", divider_edges - edges_at_stop));
        check("oscillator_off", model.logic_top.osc_en === 1'b0, "");

        write_register(CTRL, ENABLE | SPREAD_ON);
        wait (model.logic_top.div_en === 1'b1);
        in_standby_states = 0;
        resumed = modulator_state();
        check("modulator_kept", resumed === saved, $sformatf("%h against %h", resumed, saved));
        check("pfd_held", !hold_dropped, "");
        #0.001;
        check("pfd_released_after_reference_edge",
              hold_release_ns == release_reference_ns && release_ns == release_reference_ns,
              $sformatf("hold released %.4f ns, divider released %.4f ns, reference edge %.4f ns",
                        hold_release_ns, release_ns, release_reference_ns));
        check("pfd_clean_at_release", !stale_pfd, "");

        @(posedge model.div_clk);
        #0.001;
        check("spread_resumes",
              model.logic_top.divider_side.modulator.spread.count == saved_count + 16'd1 ||
              model.logic_top.divider_side.modulator.spread.count == 16'd0,
              $sformatf("count %0d after %0d", model.logic_top.divider_side.modulator.spread.count,
                        saved_count));

        wait_locked(150.0, ok);
        check("relocked", ok, $sformatf("at %.3f us after exit", ($realtime - release_ns) / 1000.0));
        read_register(STATUS, status_word);
        check("no_lost_lock", !status_bit(3), $sformatf("status %h", status_word));
    endtask

    // The comparator sees vtune 2 mV either side of a midpoint while the loop runs on, and
    // the search must park on the tap nearer that value.
    real placed_vtune;              // static, because a force cannot read an automatic

    task automatic nearest_search(input string name, input real placed, input bit stay_closed);
        int  held, nearest;
        real distance;
        placed_vtune = placed;
        force model.analog.comparator_vtune = placed_vtune;
        write_register(CTRL, ENABLE | SPREAD_ON | STANDBY);
        wait (model.logic_top.sequencer.current == 4'd11);
        held = model.logic_top.tap;
        release model.analog.comparator_vtune;
        nearest = 0;
        distance = 1e9;
        for (int k = 0; k <= 16; k++) begin
            real from_tap;
            from_tap = placed > model_parameters::taps_v[k] ? placed - model_parameters::taps_v[k]
                                                           : model_parameters::taps_v[k] - placed;
            if (from_tap < distance) begin
                distance = from_tap;
                nearest = k;
            end
        end
        check(name, held == nearest && model.logic_top.preset_search === 1'b0,
              $sformatf("vtune %.4f V, tap %0d held, nearest %0d, search %b", placed, held,
                        nearest, model.logic_top.preset_search));
        if (stay_closed) begin
            write_register(CTRL, ENABLE | SPREAD_ON);
            wait (model.logic_top.sequencer.current == 4'd7);
        end
    endtask

    task automatic search_case();
        int  below;
        real middle, top;
        start(1'b1);
        wait (model.logic_top.sequencer.current == 4'd7);
        below = 0;
        for (int k = 0; k < 16; k++) if (model.vtune >= model_parameters::taps_v[k]) below = k;
        middle = (model_parameters::taps_v[below] + model_parameters::taps_v[below + 1]) / 2.0;
        top = (model_parameters::taps_v[15] + model_parameters::taps_v[16]) / 2.0;
        nearest_search("above_midpoint", middle + 0.002, 1'b1);
        nearest_search("below_midpoint", middle - 0.002, 1'b1);
        nearest_search("above_top_midpoint", top + 0.002, 1'b1);
        nearest_search("below_top_midpoint", top - 0.002, 1'b0);
    endtask

    // The lock window reads vtune only through the comparator, which sees the held value.
    task automatic window_case();
        bit  ok, rose;
        real held;
        if (!$value$plusargs("vtune=%f", held)) $fatal(1, "logic bench: +vtune=V is missing");
        start(1'b1);
        wait_locked(150.0, ok);
        check("locked_first", ok, $sformatf("vtune %.4f V", model.vtune));
        placed_vtune = held;
        force model.analog.comparator_vtune = placed_vtune;
        rose = 0;
        repeat (1000) begin
            @(posedge ref_clk);
            if (irq === 1'b1) rose = 1;
        end
        read_register(STATUS, status_word);
        release model.analog.comparator_vtune;
        $display("WINDOW held %.4f irq_rose %0d locked %b out_of_window %0d state %0d", held, rose,
                 locked, status_word[4], status_word[31:28]);
    endtask

    // Every refused access must leave every writable register as it was.
    task automatic register_case();
        logic [31:0] read;
        logic        error;

        start(1'b0);
        wait_us(1.0);

        // a plain integer ratio of 16 is legal only with spread off
        apb(1'b1, CTRL, ENABLE, read, error);
        check("good_write_ctrl", !error, "");
        apb(1'b1, RATIO, 32'd16 << 24, read, error);
        check("good_write_ratio", !error, "");

        refuse("unmapped_write", 1'b1, 6'd7, 32'h1);
        refuse("unmapped_write_top", 1'b1, 6'd63, 32'hffff_ffff);
        refuse("unmapped_read", 1'b0, 6'd12, 32'h0);
        refuse("status_write", 1'b1, STATUS, 32'h0);
        refuse("status_count_write", 1'b1, STATUS_COUNT, 32'h0);
        refuse("ratio_above", 1'b1, RATIO, 32'd17 << 24);
        refuse("ratio_below", 1'b1, RATIO, 32'd7 << 24);
        refuse("fraction_too_high", 1'b1, RATIO, (32'd13 << 24) | 32'h80_0000);
        refuse("spread_on_at_16", 1'b1, CTRL, ENABLE | SPREAD_ON);
        refuse("window_zero", 1'b1, CAL_WINDOW, 32'h8000_0000);

        // with spread on, the fraction and the depth must keep the divider above 8
        apb(1'b1, RATIO, 32'd12 << 24, read, error);
        check("good_write_ratio_12", !error, "");
        apb(1'b1, CTRL, ENABLE | SPREAD_ON, read, error);
        check("good_write_spread_on", !error, "");
        refuse("fraction_too_low", 1'b1, RATIO, (32'd11 << 24) | 32'h05_0000);
        refuse("spread_too_deep", 1'b1, SPREAD, {16'd2400, 16'd20000});
    endtask

    logic [31:0] snapshot [7];

    task automatic refuse(input string name, input bit write, input logic [5:0] address,
                          input logic [31:0] data);
        logic [31:0] read, present;
        logic        error;
        bit          same;
        for (int i = 0; i < 7; i++) begin
            read_register(6'(i), present);
            snapshot[i] = present;
        end
        apb(write, address, data, read, error);
        same = 1;
        for (int i = 0; i < 7; i++) begin
            read_register(6'(i), present);
            if (present !== snapshot[i]) same = 0;
        end
        check(name, error === 1'b1 && same, $sformatf("pslverr %b, registers %s", error,
                                                     same ? "unchanged" : "changed"));
    endtask

    // MAIN
    initial begin
        rst_n   = 1'b0;
        ref_run = 1'b0;
        psel    = 1'b0;
        penable = 1'b0;
        pwrite  = 1'b0;
        paddr   = '0;
        pwdata  = '0;
        failures = 0;
        watching = 0;
        counting = 0;
        in_standby_states = 0;

        if (!$value$plusargs("case=%s", case_name)) $fatal(1, "logic bench: +case=NAME is missing");
        if (!$value$plusargs("label=%s", label)) label = case_name;
        if (!$value$plusargs("ratio=%h", ratio_word)) ratio_word = 32'd12 << 24;
        spread = $test$plusargs("spread");
        use_override = $value$plusargs("override=%h", override_word);

        if (case_name == "lock") lock_case();
        else if (case_name == "fail_band") failure_case(1'b0);
        else if (case_name == "fail_floor") failure_case(1'b1);
        else if (case_name == "reference_loss") reference_loss_case();
        else if (case_name == "rail_high") railed_case(1'b0);
        else if (case_name == "auto_recal") railed_case(1'b1);
        else if (case_name == "pump_open") pump_open_case();
        else if (case_name == "standby") standby_case();
        else if (case_name == "search_nearest") search_case();
        else if (case_name == "window") window_case();
        else if (case_name == "registers") register_case();
        else $fatal(1, "logic bench: unknown case %s", case_name);

        $display("CASE %s DONE failures %0d", label, failures);
        $finish;
    end

endmodule
