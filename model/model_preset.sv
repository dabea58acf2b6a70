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

    // The search offset puts the trip on the midpoint below the tap. Tap 0 is never
    // compared with it, and takes the step above.
    function real threshold_v(input logic [4:0] index, input logic shifted);
        real below;
        if (shifted !== 1'b1) return tap_v(index) + comparator_offset_v;
        below = index == 0 ? 2.0 * tap_v(0) - tap_v(1) : tap_v(index - 5'd1);
        return (tap_v(index) + below) / 2.0 + comparator_offset_v;
    endfunction

    // TEST HOOK
    // +start_error_v=X holds node A X volts from vtune after a standby search instead of on
    // the tap, so that relock can be run from a chosen start error.
    real start_error_v, searched_v;
    bit  forced_start, searched;

    initial begin
        forced_start = $value$plusargs("start_error_v=%f", start_error_v);
        searched = 0;
    end

    always @(enable, tap, rail_high, rail_low, searched) begin
        holds = enable || rail_high || rail_low;
        if (rail_high)                    held_v = rail_v;
        else if (rail_low)                held_v = 0.0;
        else if (forced_start && searched) held_v = searched_v + start_error_v;
        else                              held_v = tap_v(tap);
    end

    always @(vtune, tap, search) cmp = vtune > threshold_v(tap, search);

    // The start error of a relock is the held voltage less vtune at the end of the search
    always @(negedge search) if ($realtime > 0) begin
        #0.001;
        searched_v = vtune;
        searched = 1;
        #0.001;
        $display("PRESET search ended on tap %0d (%.4f V), vtune %.4f V, held %.4f V at %.3f ns",
                 tap, tap_v(tap), vtune, held_v, $realtime);
    end

    always @(negedge enable) searched = 0;

    initial cmp = 1'b0;

endmodule
