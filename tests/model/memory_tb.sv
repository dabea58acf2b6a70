// Pump memory current after a step of the held node A, and the free network after a kick.
`timescale 1ns / 1fs
module memory_tb;
    import model_parameters::*;

    model_filter filter ();

    initial begin
        string path;
        if (!$value$plusargs("params=%s", path)) $fatal(1, "memory_tb: +params is missing");
        load(path, 0);

        // held node A stepped from 0.6 to 0.7 V at 10 ns
        filter.reset_to(0.0, 0.6);
        filter.restart(0.0, 0.0, 1'b1, 0.6, 1'b1, 0.0);
        #10 filter.restart($realtime, 0.0, 1'b1, 0.7, 1'b1, 0.0);
        repeat (4000) begin
            #0.5 $display("HELD %.4f %.12e", $realtime - 10.0, filter.memory_current_at($realtime));
        end

        // free node A with the pump on and no current, 20 fC onto C2
        filter.reset_to($realtime, 0.6);
        filter.restart($realtime, 0.0, 1'b0, 0.0, 1'b1, 20e-15);
        begin
            real start;
            start = $realtime;
            repeat (100) begin
                #5 $display("FREE %.4f %.12e %.12e", $realtime - start, filter.node_a_at($realtime),
                            filter.vtune_at($realtime));
            end
        end
        $finish;
    end

endmodule
