// Cycle-slip and tuning-window detector for the closed loop.
module klavet_lock #(
    parameter int LOCK_CYCLES = 4096
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,          // the loop closes on this cycle
    input  logic       watch,          // loop closed and the comparator free
    input  logic [7:0] edges_gray,     // synchronised divider edges
    input  logic       cmp,            // synchronised comparator
    output logic [4:0] window_tap,
    output logic       slip,
    output logic       out_of_window,
    output logic       stable          // LOCK_CYCLES without slip or window fault
);

    localparam int BASE_DELAY = 16;    // cycles before the first baseline, past the synchroniser

    // RUNNING DIFFERENCE
    // Reference minus divider edges since the loop closed. It is never cleared, only
    // compared with the value it had at the last slip.
    logic [7:0]        edges, divider_base, reference_edges;
    logic [7:0]        difference, baseline;
    logic signed [7:0] drift;
    logic [4:0]        base_timer;
    logic              base_valid;

    always_comb begin
        edges = edges_gray;
        for (int i = 6; i >= 0; i--) edges[i] = edges[i+1] ^ edges_gray[i];
    end

    assign difference = reference_edges - (edges - divider_base);
    assign drift      = difference - baseline;
    assign slip       = base_valid && watch && !start && (drift > 8'sd1 || drift < -8'sd1);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reference_edges <= '0;
            divider_base    <= '0;
            baseline        <= '0;
            base_timer      <= '0;
            base_valid      <= 1'b0;
        end else if (start) begin
            reference_edges <= '0;
            divider_base    <= edges;
            base_timer      <= 5'(BASE_DELAY);
            base_valid      <= 1'b0;
        end else begin
            reference_edges <= reference_edges + 8'd1;
            if (base_timer != 0) begin
                base_timer <= base_timer - 5'd1;
                if (base_timer == 5'd1) begin
                    baseline   <= difference;
                    base_valid <= 1'b1;
                end
            end else if (slip) begin
                baseline <= difference;
            end
        end
    end

    // TUNING WINDOW
    // The comparator looks at the top tap for 64 cycles, then the bottom one, and is read
    // on the last cycle of each half.
    logic [6:0] phase;
    logic       at_top;

    assign at_top        = !phase[6];
    assign window_tap    = at_top ? 5'd16 : 5'd0;
    assign out_of_window = watch && !start && phase[5:0] == 6'd63 && (at_top ? cmp : !cmp);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)     phase <= '0;
        else if (start) phase <= '0;
        else if (watch) phase <= phase + 7'd1;
    end

    // LOCK COUNT
    logic [12:0] quiet_cycles;

    assign stable = !start && quiet_cycles == 13'(LOCK_CYCLES);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)                                        quiet_cycles <= '0;
        else if (start || !watch || slip || out_of_window) quiet_cycles <= '0;
        else if (base_valid && !stable)                    quiet_cycles <= quiet_cycles + 13'd1;
    end

endmodule
