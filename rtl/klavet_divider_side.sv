// Divider-domain part of the logic: modulator, window counter, running count and reference watchdog.
module klavet_divider_side (
    input  logic        div_clk,
    input  logic        rst_n,

    // settings, held while settings_req differs from settings_ack
    input  logic        settings_req,
    output logic        settings_ack,
    input  logic        run,
    input  logic        spread_en,
    input  logic [4:0]  ratio_int,
    input  logic [23:0] ratio_frac,
    input  logic [15:0] spread_step,
    input  logic [15:0] spread_half,

    // counting window and its result
    input  logic        window,
    output logic [19:0] count,
    output logic        count_done,        // toggles when count holds a new result

    output logic [7:0]  edges_gray,        // divider edges, Gray code

    // reference watchdog
    input  logic        ref_beat,
    input  logic        lost_ack,
    output logic        ref_lost,

    output logic [4:0]  ratio
);

    localparam logic [4:0] CAL_RATIO = 5'd12;
    localparam int         QUIET_LIMIT = 31;   // divider cycles without a reference beat

    // RESET
    // Asserted with rst_n, released on the second divider edge.
    logic [1:0] reset_stage;
    logic       div_rst_n;

    always_ff @(posedge div_clk or negedge rst_n) begin
        if (!rst_n) reset_stage <= '0;
        else        reset_stage <= {reset_stage[0], 1'b1};
    end

    assign div_rst_n = reset_stage[1];

    // SETTINGS CAPTURE
    logic        req_sync;
    logic        held_run, held_spread;
    logic [4:0]  held_int;
    logic [23:0] held_frac;
    logic [15:0] held_step, held_half;

    klavet_sync req_synchroniser (.clk(div_clk), .rst_n(div_rst_n), .d(settings_req), .q(req_sync));

    always_ff @(posedge div_clk or negedge div_rst_n) begin
        if (!div_rst_n) begin
            settings_ack <= 1'b0;
            held_run     <= 1'b0;
            held_spread  <= 1'b0;
            held_int     <= CAL_RATIO;
            held_frac    <= '0;
            held_step    <= 16'd419;
            held_half    <= 16'd2400;
        end else if (req_sync != settings_ack) begin
            settings_ack <= req_sync;
            held_run     <= run;
            held_spread  <= spread_en;
            held_int     <= ratio_int;
            held_frac    <= ratio_frac;
            held_step    <= spread_step;
            held_half    <= spread_half;
        end
    end

    // MODULATOR
    // Held in reset while the loop is open, and the divider runs at the calibration ratio.
    // The reset comes from two flip-flops of this domain and is released just after an edge.
    logic       modulator_rst_n;
    logic [4:0] modulator_ratio;

    assign modulator_rst_n = div_rst_n & held_run;

    klavet_modulator modulator (
        .div_clk     (div_clk),
        .rst_n       (modulator_rst_n),
        .spread_en   (held_spread),
        .ratio_int   (held_run ? held_int : CAL_RATIO),
        .ratio_frac  (held_run ? held_frac : 24'd0),
        .spread_step (held_step),
        .spread_half (held_half),
        .start_count (16'd0),
        .start_down  (1'b1),
        .ratio       (modulator_ratio)
    );

    // RATIO TO THE DIVIDER
    // Bits that change after div_clk edge m set the period that starts at edge m+2. They must
    // settle between the rising edge and about 0.3 ns before the next one, which is the
    // window that the divider states for its own sampling. The calibration ratio does not
    // come from the modulator's reset value, so it is known before div_clk has ever run.
    assign ratio = held_run ? modulator_ratio : CAL_RATIO;

    // WINDOW COUNTER
    logic        window_sync, window_last;
    logic [19:0] running;

    klavet_sync window_synchroniser (.clk(div_clk), .rst_n(div_rst_n), .d(window), .q(window_sync));

    always_ff @(posedge div_clk or negedge div_rst_n) begin
        if (!div_rst_n) begin
            window_last <= 1'b0;
            running     <= '0;
            count       <= '0;
            count_done  <= 1'b0;
        end else begin
            window_last <= window_sync;
            if (window_sync && !window_last) running <= 20'd1;
            else if (window_sync)            running <= running + 20'd1;
            if (!window_sync && window_last) begin
                count      <= running;
                count_done <= !count_done;
            end
        end
    end

    // RUNNING EDGE COUNT
    logic [7:0] edges;

    always_ff @(posedge div_clk or negedge div_rst_n) begin
        if (!div_rst_n) begin
            edges      <= '0;
            edges_gray <= '0;
        end else begin
            edges      <= edges + 8'd1;
            edges_gray <= (edges + 8'd1) ^ ((edges + 8'd1) >> 1);
        end
    end

    // REFERENCE WATCHDOG
    // ref_lost stays set until the reference domain has acknowledged it, so locked cannot
    // return for a moment when the reference restarts.
    logic       beat_sync, beat_last, ack_sync;
    logic [4:0] quiet;
    logic       silent;

    klavet_sync beat_synchroniser (.clk(div_clk), .rst_n(div_rst_n), .d(ref_beat), .q(beat_sync));
    klavet_sync ack_synchroniser (.clk(div_clk), .rst_n(div_rst_n), .d(lost_ack), .q(ack_sync));

    assign silent = quiet == 5'(QUIET_LIMIT);

    always_ff @(posedge div_clk or negedge div_rst_n) begin
        if (!div_rst_n) begin
            beat_last <= 1'b0;
            quiet     <= '0;
            ref_lost  <= 1'b0;
        end else begin
            beat_last <= beat_sync;
            if (beat_sync != beat_last) quiet <= '0;
            else if (!silent)           quiet <= quiet + 5'd1;

            if (!ref_lost && !ack_sync && silent)      ref_lost <= 1'b1;
            else if (ref_lost && ack_sync && !silent) ref_lost <= 1'b0;
        end
    end

endmodule
