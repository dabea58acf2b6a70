// Charge of one pulse pair through the phase detector and the pump.
`timescale 1ns / 1fs
module pump_tb;
    import model_parameters::*;

    logic ref_clk, div_clk, up, dn;
    real  current_a, kick_c, charge, lead_ns, last_change, last_current;
    int   kicks;

    model_pfd pfd (.ref_clk(ref_clk), .div_clk(div_clk), .hold(1'b0), .up(up), .dn(dn));
    model_pump pump (.enable(1'b1), .up(up), .dn(dn), .code(6'd40), .open(1'b0),
                     .current_a(current_a), .kick_c(kick_c));

    // Charge delivered, integrated over the constant stretches of the current
    always @(current_a) begin
        charge += last_current * ($realtime - last_change) * 1e-9;
        last_change = $realtime;
        last_current = current_a;
    end

    always @(pump.kicked) begin
        charge += kick_c;
        kicks++;
    end

    initial begin
        string path;
        if (!$value$plusargs("params=%s", path)) $fatal(1, "pump_tb: +params is missing");
        if (!$value$plusargs("lead_ns=%f", lead_ns)) $fatal(1, "pump_tb: +lead_ns is missing");
        load(path, 0);
        ref_clk = 0;
        div_clk = 0;
        #10;
        charge = 0.0;
        last_change = $realtime;
        last_current = current_a;

        // divider edge lead_ns ahead of the reference edge at 15 ns
        fork
            begin #(5.0 - lead_ns) div_clk = 1; end
            begin #5.0 ref_clk = 1; end
        join
        #(10.0 + reference_period_ns - $realtime);
        charge += last_current * ($realtime - last_change) * 1e-9;
        $display("CHARGE %.6e %0d %.6e", charge, kicks, current_a);
        $finish;
    end

endmodule
