// Oscillator frequency after a step of the held node A, through R3 and the gate network.
`timescale 1ns / 1fs
module gate_tb;
    import model_parameters::*;

    model_filter filter ();
    model_oscillator oscillator ();

    initial begin
        string path;
        if (!$value$plusargs("params=%s", path)) $fatal(1, "gate_tb: +params is missing");
        load(path, 0);
        filter.reset_to(0.0, 0.5);
        filter.restart(0.0, 0.0, 1'b1, 0.5, 1'b0, 0.0);
        oscillator.take(0, 1'b1, 0);
        #10 filter.restart($realtime, 0.0, 1'b1, 0.6, 1'b0, 0.0);
        oscillator.take(0, 1'b1, 0);
        repeat (200) begin
            #0.25 $display("GATE %.4f %.12e %.12e %.12e", $realtime - 10.0, filter.vtune_at($realtime),
                           filter.effective_at($realtime), oscillator.frequency_at($realtime));
        end
        $finish;
    end

endmodule
