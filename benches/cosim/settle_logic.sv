// Modulator with a counting divider, for the settling run with a behavioural oscillator.
`timescale 1ps/1ps
module settle_logic (
    input  logic [1:0] in,      // {rst_n, prescaler clock}
    output logic [6:0] out      // {div_clk, ratio[4:0], spare}
);

    parameter int START_COUNT = 1200;
    parameter int START_DOWN  = 1;
    parameter int SPREAD_EN   = 1;

    logic rst_n, pre_clk;
    assign rst_n   = in[1];
    assign pre_clk = in[0];

    // DIVIDER
    // The period that starts at a div_clk edge lasts the ratio that the
    // modulator held at that edge, as in the transistor divider.
    logic [4:0] ratio, period;
    logic [4:0] count;
    logic       div_clk;

    always_ff @(posedge pre_clk or negedge rst_n) begin
        if (!rst_n) begin
            count   <= 5'd1;
            period  <= 5'd12;
            div_clk <= 1'b0;
        end else if (count == period) begin
            count   <= 5'd1;
            period  <= ratio;
            div_clk <= 1'b1;
        end else begin
            count <= count + 5'd1;
            if (count == {1'b0, period[4:1]}) div_clk <= 1'b0;
        end
    end

    loop_logic #(
        .START_COUNT (START_COUNT),
        .START_DOWN  (START_DOWN),
        .SPREAD_EN   (SPREAD_EN)
    ) modulator (
        .in  ({rst_n, div_clk}),
        .out (ratio)
    );

    assign out = {div_clk, ratio, 1'b0};

endmodule
