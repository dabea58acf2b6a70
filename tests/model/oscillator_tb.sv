// Oscillator edge solver on band 0, with vtune held or ramped by a current into the free filter.
`timescale 1ns / 1fs
module oscillator_tb;
    import model_parameters::*;

    model_filter filter ();
    model_oscillator oscillator ();

    real current;

    always @(oscillator.reached) $display("EDGE %.7f", $realtime);

    initial begin
        string path;
        if (!$value$plusargs("params=%s", path)) $fatal(1, "oscillator_tb: +params is missing");
        if (!$value$plusargs("current=%f", current)) current = 0.0;
        load(path, 0);
        filter.reset_to(0.0, 0.6);
        filter.restart(0.0, current, 1'b0, 0.0, 1'b1, 0.0);
        oscillator.take(0, 1'b1, 0);
        oscillator.phase_time = 0.0;
        oscillator.arm(1000.0);
        #400;
        $finish;
    end

endmodule
