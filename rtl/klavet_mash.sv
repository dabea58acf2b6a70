// Pipelined third-order MASH 1-1-1 with a 24-bit fraction, output -3 to +4.
module klavet_mash #(
    parameter int WIDTH = 24
) (
    input  logic                    clk,
    input  logic                    rst_n,
    input  logic [4:0]              ratio_rst,   // programmed integer, held in reset
    input  logic [4:0]              ratio_int,
    input  logic [WIDTH-1:0]        frac,
    output logic [4:0]              ratio     // divider ratio for the next cycle
);

    // ACCUMULATORS
    // Each stage adds the previous stage's register, so no adder chain spans two stages.
    // The carries are aligned below so that Y = z^-2 X - (1 - z^-1)^3 E3.
    logic [WIDTH-1:0] acc1, acc2, acc3;
    logic [WIDTH:0]   sum1, sum2, sum3;

    assign sum1 = {1'b0, acc1} + {1'b0, frac};
    assign sum2 = {1'b0, acc2} + {1'b0, acc1};
    assign sum3 = {1'b0, acc3} + {1'b0, acc2};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            acc1 <= '0;
            acc2 <= '0;
            acc3 <= '0;
        end else begin
            acc1 <= sum1[WIDTH-1:0];
            acc2 <= sum2[WIDTH-1:0];
            acc3 <= sum3[WIDTH-1:0];
        end
    end

    // CARRY ALIGNMENT
    logic c1_d1, c1_d2;
    logic c2_d1, c2_d2;
    logic c3_d1, c3_d2;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            {c1_d1, c1_d2, c2_d1, c2_d2, c3_d1, c3_d2} <= '0;
        end else begin
            c1_d1 <= sum1[WIDTH];
            c1_d2 <= c1_d1;
            c2_d1 <= sum2[WIDTH];
            c2_d2 <= c2_d1;
            c3_d1 <= sum3[WIDTH];
            c3_d2 <= c3_d1;
        end
    end

    // INTEGER PART ALIGNED WITH THE CARRIES
    logic [4:0] int_d1, int_d2;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            int_d1 <= ratio_rst;
            int_d2 <= ratio_rst;
        end else begin
            int_d1 <= ratio_int;
            int_d2 <= int_d1;
        end
    end

    // NOISE CANCELLATION
    logic signed [3:0] term1, term2, term3;
    logic signed [6:0] total;

    assign term1 = {3'b000, c1_d2};
    assign term2 = $signed({3'b000, c2_d1}) - $signed({3'b000, c2_d2});
    assign term3 = $signed({3'b000, sum3[WIDTH]}) - $signed({2'b00, c3_d1, 1'b0})
                 + $signed({3'b000, c3_d2});

    assign total = $signed({2'b00, int_d2}) + term1 + term2 + term3;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) ratio <= ratio_rst;
        else        ratio <= total[4:0];
    end

endmodule
