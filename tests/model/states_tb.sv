// The pump's memory and the gate network after steps of node A and a kick.
`timescale 1ns / 1fs
module states_tb;
    import model_parameters::*;

    model_filter filter ();
    model_oscillator oscillator ();

    initial begin
        string path;
        real start;
        if (!$value$plusargs("params=%s", path)) $fatal(1, "states_tb: +params is missing");
        load(path, 0);

        // held node A stepped from 0.6 to 0.7 V, memory current
        filter.reset_to(0.0, 0.6);
        filter.restart(0.0, 0.0, 1'b1, 0.6, 1'b1, 0.0);
        #10 filter.restart($realtime, 0.0, 1'b1, 0.7, 1'b1, 0.0);
        repeat (4000) begin
            #0.5 $display("HELD %.4f %.12e", $realtime - 10.0, filter.memory_current_at($realtime));
        end

        // free node A with the pump on and no current, 20 fC onto C2
        filter.reset_to($realtime, 0.6);
        start = $realtime;
        filter.restart($realtime, 0.0, 1'b0, 0.0, 1'b1, 20e-15);
        repeat (100) begin
            #5 $display("FREE %.4f %.12e %.12e", $realtime - start, filter.node_a_at($realtime),
                        filter.vtune_at($realtime));
        end

        // held node A stepped from 0.5 to 0.6 V, vtune, the oscillator's voltage and frequency
        filter.reset_to($realtime, 0.5);
        filter.restart($realtime, 0.0, 1'b1, 0.5, 1'b0, 0.0);
        oscillator.take(0, 1'b1, 0);
        #10 filter.restart($realtime, 0.0, 1'b1, 0.6, 1'b0, 0.0);
        oscillator.take(0, 1'b1, 0);
        start = $realtime;
        repeat (200) begin
            #0.25 $display("GATE %.4f %.12e %.12e %.12e", $realtime - start, filter.vtune_at($realtime),
                           filter.effective_at($realtime), oscillator.frequency_at($realtime));
        end
        $finish;
    end

endmodule
