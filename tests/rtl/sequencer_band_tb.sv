// Band search of the sequencer alone, with the count of each window set by the testbench.
module sequencer_band_tb;
    timeunit 1ns;
    timeprecision 1ps;

    localparam int WINDOW  = 2048;        // at ratio 12 the target is exactly WINDOW counts
    localparam int SPACING = 10;          // counts from one band to the next
    localparam int TIMEOUT = 40000;       // reference cycles

    logic        clk, rst_n;
    logic        enable = 1'b1, standby = 1'b0, spread_en = 1'b0, auto_recal = 1'b0;
    logic        recal = 1'b0, clear = 1'b0;
    logic [4:0]  ratio_int = 5'd12;
    logic [23:0] ratio_frac = '0;
    logic [19:0] trim_constant = 20'd20000;
    logic [15:0] band_window = 16'(WINDOW), kvco_window = 16'd1024;
    logic [15:0] count_floor = 16'd64, settle_cycles = 16'd16;
    logic [4:0]  band_override = 5'd16;
    logic [5:0]  trim_override = 6'd32;
    logic        band_override_en = 1'b0, trim_override_en = 1'b1;   // no Kvco windows
    logic        cmp = 1'b0, settings_idle = 1'b1, reference_lost = 1'b0;
    logic [4:0]  window_tap = 5'd8;
    logic        slip = 1'b0, window_fault = 1'b0, stable = 1'b0;

    logic [4:0]  band, tap;
    logic [5:0]  trim;
    logic        pump_en, preset_en, preset_search, osc_en, div_en, pfd_hold;
    logic        window, modulator_run, spread_run, lock_start, lock_watch;
    logic        locked, cal_done, cal_fail, lost_lock, out_of_window, in_standby, irq;
    logic [3:0]  state;
    logic [19:0] count, count_difference;
    logic        count_ready;

    klavet_sequencer dut (.*);

    initial clk = 1'b0;
    always #(1000.0 / 300.0) clk = !clk;

    // COUNTS
    // Band b counts low + SPACING * (b - 20) in the search, so the search ends on band 20.
    // The sixth window recounts band 20 and the seventh counts band 21.
    int low, low_recount, upper, windows;
    logic [4:0] counted;

    function automatic int search_count(input logic [4:0] code);
        return low + SPACING * (int'(code) - 20);
    endfunction

    always @(posedge window) begin
        counted = band;
        windows++;
    end

    always @(negedge window) begin
        repeat (4) @(posedge clk);
        case (windows)
            6:       count <= 20'(low_recount);
            7:       count <= 20'(upper);
            default: count <= 20'(search_count(counted));
        endcase
        count_ready <= 1'b1;
        @(posedge clk);
        count_ready <= 1'b0;
    end

    // MAIN
    initial begin
        if (!$value$plusargs("low=%d", low)) low = WINDOW - 3;
        if (!$value$plusargs("low_recount=%d", low_recount)) low_recount = low;
        if (!$value$plusargs("upper=%d", upper)) upper = low + SPACING;
        windows     = 0;
        count       = '0;
        count_ready = 1'b0;
        rst_n       = 1'b0;
        #20 rst_n   = 1'b1;

        for (int cycle = 0; cycle < TIMEOUT; cycle++) begin
            @(posedge clk);
            if (state == 4'd6 || state == 4'd13) begin
                $display("SEARCH band %0d windows %0d cal_fail %0d", band, windows, cal_fail);
                $finish;
            end
        end
        $display("SEARCH did not end");
        $finish;
    end

endmodule
