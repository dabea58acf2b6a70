// Charge pump with the measured currents of each code, its bleed and its switching charge.
`timescale 1ns / 1fs
module model_pump (
    input  logic       enable,      // pump_en, bleed included
    input  logic       up,
    input  logic       dn,
    input  int         resets,      // the detector's count of pulse pairs
    input  logic [5:0] code,
    input  bit         open,        // delivers nothing, as if never enabled
    output real        current_a,   // into node A
    output real        kicks_c      // switching charge of every reset so far
);
    import model_parameters::*;

    int counted;

    // Up and down alone deliver slope_fraction of their DC current, which is the slope of the
    // measured charge law. In the reset overlap both sides conduct their full DC currents.
    // Each reset adds one switching charge, scaled by code from the code it was measured at.
    // It follows the detector's count and not the order in which up and dn fall, which the
    // language leaves open, and it changes in the same pass as the current, so that the
    // analog part takes both at once.
    always @(enable, up, dn, code, open, resets) begin
        if (resets != counted) begin
            counted = resets;
            if (enable && !open) kicks_c += switching_charge_c * code / code_measured;
        end
        if (!enable || open) current_a = 0.0;
        else if (up && dn)   current_a = bleed_a[code] + up_a[code] - down_a[code];
        else if (up)         current_a = bleed_a[code] + slope_fraction * up_a[code];
        else if (dn)         current_a = bleed_a[code] - slope_fraction * down_a[code];
        else                 current_a = bleed_a[code];
    end

    initial begin
        current_a = 0.0;
        kicks_c = 0.0;
        counted = 0;
    end

endmodule
