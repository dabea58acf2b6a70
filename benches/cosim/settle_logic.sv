// Modulator with a counting divider, for the settling run with a behavioural oscillator.
`timescale 1ps/1fs
module settle_logic (
    input  logic [1:0] in,      // {rst_n, prescaler clock}
    output logic [7:0] out      // {div_clk, ratio[4:0], start, pump_enable}
);

    parameter int  START_COUNT = 1200;
    parameter int  START_DOWN  = 1;
    parameter int  SPREAD_EN   = 1;
    parameter real START       = 15000.0;

    logic rst_n, pre_clk;
    assign rst_n   = in[1];
    assign pre_clk = in[0];

    // DIVIDER
    // The transistor divider registers the ratio bits on its retimed output, so
    // bits written after edge m set the period that starts at edge m + 2. The
    // register `queued` gives this divider the same latency.
    logic [4:0] ratio, queued, period;
    logic [4:0] count;
    logic       div_clk;

    always_ff @(posedge pre_clk or negedge rst_n) begin
        if (!rst_n) begin
            count   <= 5'd1;
            queued  <= 5'd12;
            period  <= 5'd12;
            div_clk <= 1'b0;
        end else if (count == period) begin
            count   <= 5'd1;
            queued  <= ratio;
            period  <= queued;
            div_clk <= 1'b1;
        end else begin
            count <= count + 5'd1;
            if (count == {1'b0, period[4:1]}) div_clk <= 1'b0;
        end
    end

    logic [1:0] closing;

    loop_logic #(
        .START_COUNT (START_COUNT),
        .START_DOWN  (START_DOWN),
        .SPREAD_EN   (SPREAD_EN),
        .START       (START)
    ) modulator (
        .in  ({rst_n, div_clk}),
        .out ({closing, ratio})
    );

    assign out = {div_clk, ratio, closing};

endmodule
