// Preset ladder, its switch to node A and the comparator of vtune against the selected tap.
`timescale 1ns / 1fs
module model_preset (
    input  logic       enable,      // preset_en
    input  logic       search,      // preset_search
    input  logic [4:0] tap,
    input  real        vtune,       // refreshed at every event and reference edge
    input  bit         rail_high,
    input  bit         rail_low,
    output logic       cmp,
    output logic       holds,       // node A is driven and not free
    output real        held_v
);
    import model_parameters::*;

    function real tap_v(input logic [4:0] index);
        return taps_v[index > 16 ? 16 : index];
    endfunction

    always @(enable, tap, rail_high, rail_low) begin
        holds = enable || rail_high || rail_low;
        if (rail_high)     held_v = rail_v;
        else if (rail_low) held_v = 0.0;
        else               held_v = tap_v(tap);
    end

    always @(vtune, tap) cmp = vtune > tap_v(tap) + comparator_offset_v;

    initial cmp = 1'b0;

endmodule
