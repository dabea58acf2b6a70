// Triangular down-spread profile, stepped once per divider cycle.
module klavet_spread #(
    parameter int WIDTH = 24
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             enable,
    input  logic [15:0]      step,          // fraction units per divider cycle
    input  logic [15:0]      half_period,   // divider cycles from top to floor
    input  logic [15:0]      start_count,   // position in the half period after reset
    input  logic             start_down,    // direction after reset
    output logic [WIDTH:0]   depth          // subtracted from the ratio, fraction units
);

    logic [15:0] count;
    logic        down;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            count <= start_count;
            down  <= start_down;
            depth <= start_down ? (WIDTH+1)'(start_count * step)
                                : (WIDTH+1)'((half_period - start_count) * step);
        end else if (!enable) begin
            count <= '0;
            down  <= 1'b1;
            depth <= '0;
        end else if (count == half_period - 16'd1) begin
            // vertex: turn round and take the last step of this half
            count <= '0;
            down  <= !down;
            depth <= down ? depth + (WIDTH+1)'(step) : depth - (WIDTH+1)'(step);
        end else begin
            count <= count + 16'd1;
            depth <= down ? depth + (WIDTH+1)'(step) : depth - (WIDTH+1)'(step);
        end
    end

endmodule
