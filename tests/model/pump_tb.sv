// Charge of each reference cycle through the phase detector and the pump at a fixed lead.
`timescale 1ns / 1fs
module pump_tb;
    import model_parameters::*;

    logic ref_clk, div_clk, up, dn;
    int   resets;
    real  current_a, kicks_c, counted_kicks, charge, lead_ns, last_change, last_current, start;
    int   kicks, cycles;

    model_pfd pfd (.ref_clk(ref_clk), .div_clk(div_clk), .hold(1'b0), .up(up), .dn(dn), .resets(resets));
    model_pump pump (.enable(1'b1), .up(up), .dn(dn), .resets(resets), .code(6'd40), .open(1'b0),
                     .current_a(current_a), .kicks_c(kicks_c));

    // Charge delivered, integrated over the constant stretches of the current
    always @(current_a) begin
        charge += last_current * ($realtime - last_change) * 1e-9;
        last_change = $realtime;
        last_current = current_a;
    end

    always @(kicks_c) begin
        charge += kicks_c - counted_kicks;
        counted_kicks = kicks_c;
        kicks++;
    end

    // CLOCKS
    // The divider edge comes lead_ns before each reference edge, and a cycle is counted from
    // half a period before its reference edge.
    initial begin
        string path;
        if (!$value$plusargs("params=%s", path)) $fatal(1, "pump_tb: +params is missing");
        if (!$value$plusargs("lead_ns=%f", lead_ns)) $fatal(1, "pump_tb: +lead_ns is missing");
        if (!$value$plusargs("cycles=%d", cycles)) cycles = 1;
        load(path, 0);
        counted_kicks = 0.0;
        ref_clk = 0;
        div_clk = 0;
        start = 10.0;
        #(start);
        last_change = $realtime;
        last_current = current_a;
        for (int cycle = 0; cycle < cycles; cycle++) begin
            real reference;
            reference = start + (cycle + 0.5) * reference_period_ns;
            charge = 0.0;
            fork
                begin #(reference - lead_ns - $realtime) div_clk = 1; end
                begin #(reference - $realtime) ref_clk = 1; end
            join
            #(reference + 0.25 * reference_period_ns - $realtime);
            ref_clk = 0;
            div_clk = 0;
            #(start + (cycle + 1) * reference_period_ns - $realtime);
            charge += last_current * ($realtime - last_change) * 1e-9;
            last_change = $realtime;
            $display("CYCLE %0d %.9e %0d", cycle, charge, kicks);
        end
        $finish;
    end

endmodule
