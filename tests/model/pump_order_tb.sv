// Pump driven directly, with up and dn falling in either order at the end of a pulse pair.
`timescale 1ns / 1fs
module pump_order_tb;
    import model_parameters::*;

    logic up, dn;
    int   resets, kicks;
    real  current_a, kicks_c;
    bit   down_first;

    model_pump pump (.enable(1'b1), .up(up), .dn(dn), .resets(resets), .code(6'd40), .open(1'b0),
                     .current_a(current_a), .kicks_c(kicks_c));

    always @(kicks_c) if (kicks_c != 0.0) kicks++;

    initial begin
        string path;
        if (!$value$plusargs("params=%s", path)) $fatal(1, "pump_order_tb: +params is missing");
        down_first = $test$plusargs("down_first");
        load(path, 0);
        up = 0;
        dn = 0;
        resets = 0;
        for (int pair = 0; pair < 5; pair++) begin
            #2 dn = 1;
            #1 up = 1;
            #0.3;
            if (down_first) begin
                dn = 0;
                up = 0;
            end else begin
                up = 0;
                dn = 0;
            end
            resets++;
        end
        #1 $display("KICKS %0d %.6e", kicks, kicks_c / kicks);
        $finish;
    end

endmodule
