// Parameters of the loop model, read from the text file that klavet/model.py writes.
`timescale 1ns / 1fs
package model_parameters;

    localparam int MAX_POINTS = 16;
    localparam int BANDS      = 32;
    localparam int CODES      = 64;
    localparam int TAPS       = 17;
    localparam int STATES     = 5;      // C1, node A, vtune, pump memory, gate
    localparam int MODES      = 3;      // node A free with the pump on, held, free with the pump off

    // FREQUENCY PLAN
    real reference_period_ns;
    int  prescale;

    // TUNING CURVES (set 0 after the loop closes, set 1 during calibration)
    int  points [2];
    real tune_v [2][MAX_POINTS];
    real freq_ghz [2][BANDS][MAX_POINTS];
    real slope_ghz_per_v [2][BANDS][MAX_POINTS];

    // PUMP
    real up_a [CODES];
    real down_a [CODES];
    real bleed_a [CODES];
    int  code_measured;
    real slope_fraction;
    real switching_charge_c;
    real reset_overlap_ns;
    real memory_conductance_s;

    // FILTER MODES
    real eigenvalue [MODES][STATES];        // 1/ns
    real eigenvector [MODES][STATES][STATES];
    real eigenvector_inverse [MODES][STATES][STATES];
    real gate_direct;                       // share of vtune that reaches the oscillator at once
    int  active_modes;                      // decaying modes with weight on what the loop reads
    real volts_per_amp_ns;          // 1e-9 / C2
    real volts_per_coulomb;         // 1 / C2
    real initial_v;

    // PRESET
    real taps_v [TAPS];
    real comparator_offset_v;
    real rail_v;

    // DIVIDER
    int  latency_edges;
    real divider_delay_ns;

    int  loaded_keys;
    int  modes_read;
    bit  gate_read;

    // Reads one file. With curves_only set, its tuning curves go to set 1 and the rest is
    // ignored, so that a second file can hold the calibration curves.
    task automatic load(input string path, input bit curves_only);
        int    fd, band, count, code, i, j, mode, set;
        string key;
        real   value;

        set = curves_only ? 1 : 0;
        modes_read = 0;
        gate_read = 0;
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "model parameters: cannot open %s", path);
        loaded_keys = 0;

        while (!$feof(fd)) begin
            count = $fscanf(fd, " %s", key);
            if (count != 1) break;
            loaded_keys++;
            if (curves_only && key != "tune_v" && key != "band" && key != "end")
                $fatal(1, "model parameters: %s holds '%s' beside its curves", path, key);
            if (key == "reference_period_ns") reference_period_ns = read_real(fd, key);
            else if (key == "prescale") prescale = read_int(fd, key);
            else if (key == "tune_v") begin
                count = read_int(fd, key);
                if (count < 2 || count > MAX_POINTS) $fatal(1, "model parameters: %0d tuning points", count);
                points[set] = count;
                for (i = 0; i < count; i++) tune_v[set][i] = read_real(fd, key);
                if (!curves_only) begin
                    points[1] = count;
                    for (i = 0; i < count; i++) tune_v[1][i] = tune_v[0][i];
                end
            end
            else if (key == "band") begin
                band = read_int(fd, key);
                if (band < 0 || band >= BANDS) $fatal(1, "model parameters: band %0d", band);
                for (i = 0; i < points[set]; i++) freq_ghz[set][band][i] = read_real(fd, key);
                for (i = 0; i < points[set]; i++) slope_ghz_per_v[set][band][i] = read_real(fd, key);
                if (!curves_only)
                    for (i = 0; i < points[0]; i++) begin
                        freq_ghz[1][band][i] = freq_ghz[0][band][i];
                        slope_ghz_per_v[1][band][i] = slope_ghz_per_v[0][band][i];
                    end
            end
            else if (key == "pump") begin
                code = read_int(fd, key);
                if (code < 0 || code >= CODES) $fatal(1, "model parameters: pump code %0d", code);
                up_a[code] = read_real(fd, key);
                down_a[code] = read_real(fd, key);
                bleed_a[code] = read_real(fd, key);
            end
            else if (key == "code_measured") code_measured = read_int(fd, key);
            else if (key == "slope_fraction") slope_fraction = read_real(fd, key);
            else if (key == "switching_charge_c") switching_charge_c = read_real(fd, key);
            else if (key == "reset_overlap_ns") reset_overlap_ns = read_real(fd, key);
            else if (key == "memory_conductance_s") memory_conductance_s = read_real(fd, key);
            else if (key == "mode") begin
                mode = read_int(fd, key);
                if (mode < 0 || mode >= MODES) $fatal(1, "model parameters: filter mode %0d", mode);
                for (i = 0; i < STATES; i++) eigenvalue[mode][i] = read_real(fd, key);
                for (i = 0; i < STATES; i++)
                    for (j = 0; j < STATES; j++) eigenvector[mode][i][j] = read_real(fd, key);
                for (i = 0; i < STATES; i++)
                    for (j = 0; j < STATES; j++) eigenvector_inverse[mode][i][j] = read_real(fd, key);
                modes_read++;
            end
            else if (key == "active_modes") begin
                active_modes = read_int(fd, key);
                if (active_modes < 2 || active_modes >= STATES) $fatal(1, "model parameters: %0d active modes", active_modes);
            end
            else if (key == "gate_direct") begin
                gate_direct = read_real(fd, key);
                gate_read = 1;
            end
            else if (key == "volts_per_amp_ns") volts_per_amp_ns = read_real(fd, key);
            else if (key == "volts_per_coulomb") volts_per_coulomb = read_real(fd, key);
            else if (key == "initial_v") initial_v = read_real(fd, key);
            else if (key == "taps_v")
                for (i = 0; i < TAPS; i++) taps_v[i] = read_real(fd, key);
            else if (key == "comparator_offset_v") comparator_offset_v = read_real(fd, key);
            else if (key == "rail_v") rail_v = read_real(fd, key);
            else if (key == "latency_edges") latency_edges = read_int(fd, key);
            else if (key == "divider_delay_ns") divider_delay_ns = read_real(fd, key);
            else if (key == "end") break;
            else $fatal(1, "model parameters: unknown key '%s' in %s", key, path);
        end

        if (key != "end") $fatal(1, "model parameters: %s ends before its end line", path);
        if (!curves_only && (modes_read != MODES || !gate_read || active_modes == 0))
            $fatal(1, "model parameters: %s lacks filter modes, gate_direct or active_modes", path);
        $fclose(fd);
    endtask

    function real read_real(input int fd, input string key);
        real value;
        if ($fscanf(fd, " %f", value) != 1) $fatal(1, "model parameters: bad value after '%s'", key);
        return value;
    endfunction

    function int read_int(input int fd, input string key);
        int value;
        if ($fscanf(fd, " %d", value) != 1) $fatal(1, "model parameters: bad value after '%s'", key);
        return value;
    endfunction

endpackage
