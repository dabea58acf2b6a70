// Tristate phase detector with its reset overlap and hold.
`timescale 1ns / 1fs
module model_pfd (
    input  logic ref_clk,
    input  logic div_clk,
    input  logic hold,          // pfd_hold, flip-flops held in reset
    output logic up,
    output logic dn,
    output int   resets         // counts the ends of pulse pairs
);
    import model_parameters::*;

    real ref_time, div_time;    // ns
    real phase_error_s;         // divider edge less reference edge of the last pair

    initial begin
        up = 1'b0;
        dn = 1'b0;
        resets = 0;
    end

    always @(posedge ref_clk) begin
        ref_time = $realtime;
        if (!hold) up = 1'b1;
    end

    always @(posedge div_clk) begin
        div_time = $realtime;
        if (!hold) dn = 1'b1;
    end

    always @(posedge hold) begin
        up = 1'b0;
        dn = 1'b0;
    end

    // Both sides conduct until the reset has gone round the loop
    always @(posedge (up & dn)) begin
        phase_error_s = (div_time - ref_time) * 1e-9;
        #(reset_overlap_ns);
        up = 1'b0;
        dn = 1'b0;
        resets++;
    end

endmodule
