// Loop filter driven by a current step from rest.
`timescale 1ns / 1fs
module filter_tb;
    import model_parameters::*;

    model_filter filter ();

    real times [7] = '{1.0, 3.0, 10.0, 30.0, 100.0, 300.0, 1000.0};

    initial begin
        string path;
        if (!$value$plusargs("params=%s", path)) $fatal(1, "filter_tb: +params is missing");
        load(path, 0);
        filter.reset_to(0.0, 0.5);
        filter.restart(0.0, 50e-6, 1'b0, 0.0, 1'b1, 0.0);
        for (int i = 0; i < 7; i++) begin
            #(times[i] - $realtime);
            $display("STEP %.6f %.12f %.12f", $realtime, filter.vtune_at($realtime), filter.node_a_at($realtime));
        end
        $finish;
    end

endmodule
