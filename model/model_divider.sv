// Prescaler and multi-modulus divider with the transistor divider's ratio latency and output gate.
`timescale 1ns / 1fs
module model_divider (
    input  logic       enable,          // div_en, sampled at each internal edge
    input  logic [4:0] ratio,
    output logic       div_clk
);
    import model_parameters::*;

    int  pipeline [8];                  // ratios sampled but not yet in use
    int  period_ratio;                  // ratio of the period in progress
    bit  running;
    bit  primed;
    real next_edge;                     // oscillator cycles at the next internal edge
    int  sampled_ratio;
    int  samples;

    initial div_clk = 1'b0;

    // Bits written after output edge m are sampled at internal edge m + 1 and count the
    // period that starts at edge m + latency_edges.
    task internal_edge(input real cycles, input real frequency_ghz);
        if (!enable) begin
            running = 0;
            return;
        end

        sampled_ratio = ratio;
        samples++;
        if (latency_edges <= 1) begin
            period_ratio = sampled_ratio;
        end else if (latency_edges == 2) begin
            period_ratio = pipeline[0];
            pipeline[0] = sampled_ratio;
        end else begin
            period_ratio = pipeline[0];
            for (int i = 0; i < latency_edges - 2; i++) pipeline[i] = pipeline[i+1];
            pipeline[latency_edges-2] = sampled_ratio;
        end

        next_edge = cycles + prescale * period_ratio;
        fork
            pulse(divider_delay_ns, 0.5 * prescale * period_ratio / frequency_ghz);
        join_none
    endtask

    // Counting restarts from the present phase, a whole period before the first output edge
    task start(input real cycles);
        if (!primed) begin
            for (int i = 0; i < 8; i++) pipeline[i] = ratio;
            period_ratio = ratio;
            primed = 1;
        end
        running = 1;
        next_edge = cycles + prescale * period_ratio;
    endtask

    task automatic pulse(input real delay, input real high);
        #(delay) div_clk = 1'b1;
        #(high) div_clk = 1'b0;
    endtask

endmodule
