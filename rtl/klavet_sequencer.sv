// Start-up, calibration, loop closing and standby sequencer in the reference domain.
module klavet_sequencer (
    input  logic        clk,
    input  logic        rst_n,

    // control
    input  logic        enable,
    input  logic        standby,
    input  logic        spread_en,
    input  logic        auto_recal,
    input  logic        recal,
    input  logic        clear,
    input  logic [4:0]  ratio_int,
    input  logic [23:0] ratio_frac,
    input  logic [19:0] trim_constant,
    input  logic [15:0] band_window,
    input  logic [15:0] kvco_window,
    input  logic [15:0] count_floor,
    input  logic [15:0] settle_cycles,
    input  logic [4:0]  band_override,
    input  logic        band_override_en,
    input  logic [5:0]  trim_override,
    input  logic        trim_override_en,

    // analog controls
    output logic [4:0]  band,
    output logic [5:0]  trim,
    output logic        pump_en,
    output logic        preset_en,
    output logic        preset_search,    // comparator threshold half a step down
    output logic [4:0]  tap,
    input  logic        cmp,              // synchronised
    output logic        osc_en,
    output logic        div_en,
    output logic        pfd_hold,

    // divider domain
    output logic        window,
    input  logic [19:0] count,
    input  logic        count_ready,      // one cycle, count is valid
    output logic        modulator_run,
    output logic        spread_run,
    input  logic        settings_idle,    // the divider domain holds the present settings
    input  logic        reference_lost,   // one cycle, the watchdog has fired

    // lock detector
    output logic        lock_start,
    output logic        lock_watch,
    input  logic [4:0]  window_tap,
    input  logic        slip,
    input  logic        window_fault,
    input  logic        stable,

    // status
    output logic        locked,
    output logic        cal_done,
    output logic        cal_fail,
    output logic        lost_lock,
    output logic        out_of_window,
    output logic        in_standby,
    output logic [3:0]  state,
    output logic [19:0] count_difference,
    output logic        irq
);

    localparam int BIAS_CYCLES  = 3000;   // 20 us of reference cycles
    localparam int BAND_SETTLE  = 16;
    localparam int STOP_CYCLES  = 8;      // for div_clk to finish its cycle
    localparam int WAKE_CYCLES  = 16;     // oscillator restart
    localparam int TAP_SETTLE   = 16;     // comparator and synchroniser

    localparam logic [4:0] TAP_LOW    = 5'd4;
    localparam logic [4:0] TAP_CENTRE = 5'd8;
    localparam logic [4:0] TAP_HIGH   = 5'd12;

    typedef enum logic [3:0] {
        OFF       = 4'd0,
        BIAS      = 4'd1,
        START     = 4'd2,
        BAND      = 4'd3,
        KVCO      = 4'd4,
        DIVIDE    = 4'd5,
        CLOSE     = 4'd6,
        LOCKING   = 4'd7,
        LOCKED    = 4'd8,
        SEARCH    = 4'd9,
        PARK      = 4'd10,
        STANDBY   = 4'd11,
        WAKE      = 4'd12,
        FAIL      = 4'd13
    } state_t;

    // Steps of a measurement: settle, open the window, wait for the count.
    typedef enum logic [1:0] {
        SETTLE = 2'd0,
        COUNT  = 2'd1,
        WAIT   = 2'd2
    } step_t;

    state_t      current;
    step_t       step;
    logic [15:0] timer;
    logic [2:0]  stage;                   // position inside a state
    logic [4:0]  bit_mask;
    logic [4:0]  code;
    logic        spread_allowed;

    assign state      = current;
    assign in_standby = current == STANDBY;

    // BAND TARGET
    // A band is counted at the calibration ratio of 12 and compared with the programmed
    // ratio, or with the spread centre (ratio times 0.9975) when spread is on. Both sides
    // are scaled by 4800 to stay in integers: count * 12 * 400 against window * ratio * 400
    // (or 399), the right side rounded up to whole units of 2^-24.
    logic [53:0] target_product;          // band_window * ratio * (400 or 399)
    logic [53:0] multiplicand;
    logic [24:0] multiplier;
    logic        multiplying;
    logic [33:0] target_scaled;
    logic [33:0] count_scaled;
    logic [33:0] distance;                // from the target, either side
    logic [33:0] low_distance;            // of the band below, kept for the last step
    logic        below_target;

    assign count_scaled = 34'(count) * 34'd4800;
    assign below_target = count_scaled < target_scaled;
    assign distance     = below_target ? target_scaled - count_scaled : count_scaled - target_scaled;

    // TRIM DIVISION
    // trim = round(K / difference) = floor((2K + difference) / (2 difference)), found
    // bit by bit and clamped to 1..63.
    logic signed [20:0] difference;
    logic [19:0]        count_low;
    logic [21:0]        dividend;
    logic [21:0]        divisor;
    logic [5:0]         quotient;
    logic [5:0]         trial;
    logic [27:0]        trial_product;

    assign dividend      = {1'b0, trim_constant, 1'b0} + 22'(difference);
    assign divisor       = 22'(difference) << 1;
    assign trial         = quotient | (6'd1 << (3'd5 - stage));
    assign trial_product = 28'(trial) * 28'(divisor);

    // STANDBY SEARCH
    // With preset_search the comparator trips half a step below the tap, so the largest tap
    // that vtune passes is the nearest. Four comparisons reach taps 0 to 15, and a fifth at
    // tap 16 follows only when they end on 15.
    logic [4:0] search_next;
    logic       search_last;
    logic [4:0] search_tap;

    assign search_next = cmp ? code | bit_mask : code;
    assign search_last = bit_mask == 5'd0 || (bit_mask == 5'd1 && search_next != 5'd15);
    assign search_tap  = bit_mask == 5'd0 ? (cmp ? 5'd16 : 5'd15) : search_next;

    // EVENTS
    logic closed;
    logic fault;
    logic leave;

    assign closed     = current == LOCKING || current == LOCKED;
    assign lock_watch = closed;
    assign fault      = closed && (slip || window_fault);
    assign leave      = !enable || (recal && current != OFF && current != BIAS);

    // CONTROLS
    // Every analog control leaves a flip-flop, so it changes just after a reference edge.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            current          <= OFF;
            step             <= SETTLE;
            timer            <= '0;
            stage            <= '0;
            bit_mask         <= '0;
            code             <= '0;
            band             <= 5'd16;
            trim             <= 6'd32;
            pump_en          <= 1'b0;
            preset_en        <= 1'b0;
            preset_search    <= 1'b0;
            tap              <= TAP_CENTRE;
            osc_en           <= 1'b0;
            div_en           <= 1'b0;
            pfd_hold         <= 1'b1;
            window           <= 1'b0;
            modulator_run    <= 1'b0;
            spread_allowed   <= 1'b0;
            lock_start       <= 1'b0;
            locked           <= 1'b0;
            cal_done         <= 1'b0;
            cal_fail         <= 1'b0;
            lost_lock        <= 1'b0;
            out_of_window    <= 1'b0;
            count_difference <= '0;
            difference       <= '0;
            count_low        <= '0;
            low_distance     <= '0;
            target_scaled    <= '0;
            quotient         <= '0;
            target_product   <= '0;
            multiplicand     <= '0;
            multiplier       <= '0;
            multiplying      <= 1'b0;
        end else begin
            lock_start <= 1'b0;

            // sticky flags
            if (clear) begin
                lost_lock     <= 1'b0;
                out_of_window <= 1'b0;
            end
            if (closed && slip)         lost_lock     <= 1'b1;
            if (reference_lost)         lost_lock     <= 1'b1;
            if (closed && window_fault) out_of_window <= 1'b1;

            // band target, shift and add
            if (multiplying) begin
                if (multiplier[0]) target_product <= target_product + multiplicand;
                multiplicand <= multiplicand << 1;
                multiplier   <= multiplier >> 1;
                if (multiplier <= 25'd1) multiplying <= 1'b0;
            end

            if (!enable) begin
                current        <= OFF;
                osc_en         <= 1'b0;
                div_en         <= 1'b0;
                pump_en        <= 1'b0;
                preset_en      <= 1'b0;
                preset_search  <= 1'b0;
                pfd_hold       <= 1'b1;
                window         <= 1'b0;
                modulator_run  <= 1'b0;
                spread_allowed <= 1'b0;
                locked         <= 1'b0;
                cal_done       <= 1'b0;
            end else if (leave || ((fault || reference_lost) && auto_recal && closed)
                         || (reference_lost && (current == BAND || current == KVCO))) begin
                // recalibrate from the oscillator start
                current        <= START;
                timer          <= settle_cycles;
                stage          <= '0;
                osc_en         <= 1'b1;
                div_en         <= 1'b1;
                pump_en        <= 1'b0;
                preset_en      <= 1'b1;
                preset_search  <= 1'b0;
                tap            <= TAP_CENTRE;
                pfd_hold       <= 1'b1;
                window         <= 1'b0;
                modulator_run  <= 1'b0;
                spread_allowed <= 1'b0;
                locked         <= 1'b0;
                cal_done       <= 1'b0;
                cal_fail       <= 1'b0;
            end else begin
                case (current)
                    OFF: begin
                        current <= BIAS;
                        timer   <= 16'(BIAS_CYCLES);
                    end

                    BIAS: begin
                        if (timer != 0) begin
                            timer <= timer - 16'd1;
                        end else begin
                            current   <= START;
                            timer     <= settle_cycles;
                            stage     <= '0;
                            osc_en    <= 1'b1;
                            div_en    <= 1'b1;
                            preset_en <= 1'b1;
                            tap       <= TAP_CENTRE;
                        end
                    end

                    // oscillator and preset settle, modulator back in reset
                    START: begin
                        case (stage)
                            3'd0: begin
                                // ratio and spread are taken at the end of the settling time
                                if (timer != 0) begin
                                    timer <= timer - 16'd1;
                                end else if (settings_idle) begin
                                    target_product <= '0;
                                    multiplicand   <= 54'({ratio_int, ratio_frac});
                                    multiplier     <= 25'(band_window) * (spread_en ? 25'd399 : 25'd400);
                                    multiplying    <= 1'b1;
                                    stage          <= 3'd1;
                                end
                            end
                            3'd1: begin
                                if (!multiplying) begin
                                    target_scaled <= 34'(target_product >> 24)
                                                     + 34'(target_product[23:0] != 0);
                                    stage         <= 3'd2;
                                end
                            end
                            default: begin
                                step  <= SETTLE;
                                stage <= '0;
                                if (band_override_en) begin
                                    band    <= band_override;
                                    current <= KVCO;
                                    tap     <= TAP_LOW;
                                    timer   <= settle_cycles;
                                end else begin
                                    band     <= 5'd16;
                                    code     <= 5'd0;
                                    bit_mask <= 5'd16;
                                    current  <= BAND;
                                    timer    <= 16'(BAND_SETTLE);
                                end
                            end
                        endcase
                    end

                    // binary search over the bank bits, then the two bands around the target
                    BAND: begin
                        case (step)
                            SETTLE: begin
                                if (timer != 0) begin
                                    timer <= timer - 16'd1;
                                end else begin
                                    step   <= COUNT;
                                    window <= 1'b1;
                                    timer  <= band_window - 16'd1;
                                end
                            end
                            COUNT: begin
                                if (timer != 0) begin
                                    timer <= timer - 16'd1;
                                end else begin
                                    window <= 1'b0;
                                    step   <= WAIT;
                                end
                            end
                            default: begin
                                if (count_ready) begin
                                    step  <= SETTLE;
                                    timer <= 16'(BAND_SETTLE);
                                    if (stage < 3'd5) begin
                                        // one bank bit
                                        if (stage == 3'd4) begin
                                            code <= below_target ? band : (band & ~bit_mask);
                                            band <= below_target ? band : (band & ~bit_mask);
                                        end else begin
                                            band     <= (below_target ? band : (band & ~bit_mask))
                                                        | (bit_mask >> 1);
                                            bit_mask <= bit_mask >> 1;
                                        end
                                        stage <= stage + 3'd1;
                                    end else if (stage == 3'd5) begin
                                        // band found by the search
                                        if (!below_target && code == 5'd0) begin
                                            current <= FAIL;
                                        end else if (below_target && code == 5'd31) begin
                                            current <= FAIL;
                                        end else if (!below_target || code == 5'd31) begin
                                            current <= KVCO;
                                            stage   <= '0;
                                            tap     <= TAP_LOW;
                                            timer   <= settle_cycles;
                                        end else begin
                                            low_distance <= distance;
                                            band         <= code + 5'd1;
                                            stage        <= 3'd6;
                                        end
                                    end else begin
                                        // nearer of the two bands, a tie keeping the lower one
                                        // The recount of the upper band can fall below the target
                                        // when the band lies within a count of it, so both
                                        // distances are taken as magnitudes.
                                        if (distance >= low_distance) band <= code;
                                        current <= KVCO;
                                        stage   <= '0;
                                        tap     <= TAP_LOW;
                                        timer   <= settle_cycles;
                                    end
                                end
                            end
                        endcase
                    end

                    // counts at the 0.45 and 0.75 V taps
                    KVCO: begin
                        if (trim_override_en) begin
                            trim     <= trim_override;
                            current  <= CLOSE;
                            stage    <= '0;
                            tap      <= TAP_CENTRE;
                            timer    <= settle_cycles;
                            cal_done <= 1'b1;
                        end else begin
                            case (step)
                                SETTLE: begin
                                    if (timer != 0) begin
                                        timer <= timer - 16'd1;
                                    end else begin
                                        step   <= COUNT;
                                        window <= 1'b1;
                                        timer  <= kvco_window - 16'd1;
                                    end
                                end
                                COUNT: begin
                                    if (timer != 0) begin
                                        timer <= timer - 16'd1;
                                    end else begin
                                        window <= 1'b0;
                                        step   <= WAIT;
                                    end
                                end
                                default: begin
                                    if (count_ready) begin
                                        step <= SETTLE;
                                        if (stage == 3'd0) begin
                                            count_low <= count;
                                            stage     <= 3'd1;
                                            tap       <= TAP_HIGH;
                                            timer     <= settle_cycles;
                                        end else begin
                                            difference <= 21'(count) - 21'(count_low);
                                            count_difference <= 20'(21'(count) - 21'(count_low));
                                            current  <= DIVIDE;
                                            stage    <= '0;
                                            quotient <= '0;
                                        end
                                    end
                                end
                            endcase
                        end
                    end

                    DIVIDE: begin
                        if (difference < $signed({5'd0, count_floor})) begin
                            current <= FAIL;
                        end else if (stage != 3'd6) begin
                            if (trial_product <= 28'(dividend)) quotient <= trial;
                            stage <= stage + 3'd1;
                        end else begin
                            trim     <= quotient == 0 ? 6'd1 : quotient;
                            cal_done <= 1'b1;
                            current  <= CLOSE;
                            stage    <= '0;
                            tap      <= TAP_CENTRE;
                            timer    <= settle_cycles;
                        end
                    end

                    // preset back at 0.60 V, modulator running, divider stopped and released
                    CLOSE: begin
                        case (stage)
                            3'd0: begin
                                if (timer != 0) begin
                                    timer <= timer - 16'd1;
                                end else begin
                                    modulator_run <= 1'b1;
                                    stage         <= 3'd1;
                                end
                            end
                            3'd1: begin
                                if (settings_idle) begin
                                    div_en <= 1'b0;
                                    timer  <= 16'(STOP_CYCLES);
                                    stage  <= 3'd2;
                                end
                            end
                            default: begin
                                if (timer != 0) begin
                                    timer <= timer - 16'd1;
                                end else begin
                                    div_en     <= 1'b1;
                                    pfd_hold   <= 1'b0;
                                    preset_en  <= 1'b0;
                                    pump_en    <= 1'b1;
                                    lock_start <= 1'b1;
                                    current    <= LOCKING;
                                end
                            end
                        endcase
                    end

                    LOCKING, LOCKED: begin
                        tap <= window_tap;
                        if (fault || reference_lost) begin
                            locked  <= 1'b0;
                            current <= LOCKING;
                        end else if (stable) begin
                            locked         <= 1'b1;
                            spread_allowed <= 1'b1;
                            current        <= LOCKED;
                        end
                        if (standby && !(fault || reference_lost)) begin
                            locked        <= 1'b0;
                            current       <= SEARCH;
                            preset_search <= 1'b1;
                            code          <= '0;
                            bit_mask      <= 5'd8;
                            tap           <= 5'd8;
                            timer         <= 16'(TAP_SETTLE);
                        end
                    end

                    // search for the tap nearest vtune, loop still closed
                    SEARCH: begin
                        if (timer != 0) begin
                            timer <= timer - 16'd1;
                        end else if (search_last) begin
                            tap           <= search_tap;
                            preset_en     <= 1'b1;
                            preset_search <= 1'b0;
                            pump_en       <= 1'b0;
                            pfd_hold      <= 1'b1;
                            current       <= PARK;
                            stage         <= '0;
                            timer         <= 16'(STOP_CYCLES);
                        end else begin
                            code     <= search_next;
                            tap      <= bit_mask == 5'd1 ? 5'd16 : search_next | (bit_mask >> 1);
                            bit_mask <= bit_mask >> 1;
                            timer    <= 16'(TAP_SETTLE);
                        end
                    end

                    // preset holds the tap, divider stops on a whole cycle, oscillator off
                    PARK: begin
                        if (timer != 0) begin
                            timer <= timer - 16'd1;
                        end else if (stage == 3'd0) begin
                            div_en <= 1'b0;
                            stage  <= 3'd1;
                            timer  <= 16'(STOP_CYCLES);
                        end else begin
                            osc_en  <= 1'b0;
                            current <= STANDBY;
                        end
                    end

                    STANDBY: begin
                        if (!standby) begin
                            osc_en  <= 1'b1;
                            timer   <= 16'(WAKE_CYCLES);
                            current <= WAKE;
                        end
                    end

                    // the divider and the PFD start together on one reference edge
                    WAKE: begin
                        if (timer != 0) begin
                            timer <= timer - 16'd1;
                        end else begin
                            div_en     <= 1'b1;
                            pfd_hold   <= 1'b0;
                            preset_en  <= 1'b0;
                            pump_en    <= 1'b1;
                            lock_start <= 1'b1;
                            current    <= LOCKING;
                        end
                    end

                    FAIL: begin
                        cal_fail      <= 1'b1;
                        osc_en        <= 1'b0;
                        div_en        <= 1'b0;
                        pump_en       <= 1'b0;
                        preset_en     <= 1'b1;
                        tap           <= TAP_CENTRE;
                        pfd_hold      <= 1'b1;
                    end

                    default: current <= OFF;
                endcase
            end
        end
    end

    assign spread_run = spread_allowed && spread_en;
    assign irq        = cal_fail || lost_lock || out_of_window;

endmodule
