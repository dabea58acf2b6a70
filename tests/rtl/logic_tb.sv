// klavet_logic against straight-line tuning curves and an ideal loop, one case a run.
module logic_tb;
    timeunit 1ns;
    timeprecision 1fs;

    localparam real REFERENCE_NS = 1000.0 / 150.0;
    localparam real F0_HZ        = 3.40e9;     // band 0 at 0.60 V
    localparam real STEP_HZ      = 10e6;       // per band
    localparam real KVCO_HZ      = 200e6;      // per volt
    localparam real LEAD_NS      = 1.8;        // divider ahead of the reference in lock

    logic        ref_clk, div_clk, rst_n, ref_run;
    logic        psel, penable, pwrite, cmp;
    logic [5:0]  paddr;
    logic [31:0] pwdata, prdata;
    logic        pready, pslverr, locked, irq;
    logic [4:0]  band, tap, ratio;
    logic [5:0]  trim;
    logic        pump_en, preset_en, preset_search, osc_en, div_en, pfd_hold;

    klavet_logic dut (.*);

    real vtune, closed_v, offset_ppm;

    function automatic real tap_v(input logic [4:0] index);
        return 0.30 + 0.0375 * (index > 16 ? 16 : index);
    endfunction

    // TUNING VOLTAGE AND COMPARATOR
    always @(preset_en, tap) if (preset_en) vtune = tap_v(tap);
    always @(posedge pump_en) vtune = closed_v;
    always @(vtune, tap, preset_search) cmp = vtune > tap_v(tap) - (preset_search ? 0.01875 : 0.0);

    // REFERENCE
    initial ref_clk = 1'b0;
    always begin
        wait (ref_run);
        #(REFERENCE_NS / 2.0) ref_clk = !ref_clk;
    end

    // DIVIDER
    // Open loop: the period follows the band, vtune and ratio. Closed loop: an ideal loop
    // that holds the divider LEAD_NS ahead of the reference, or drifts by offset_ppm.
    real frequency, period, next_edge;
    bit  closed;

    always @(pump_en, pfd_hold) closed = pump_en && !pfd_hold;

    initial div_clk = 1'b0;
    always begin
        wait (osc_en && div_en);
        if (closed) begin
            @(posedge ref_clk);
            next_edge = $realtime + REFERENCE_NS - LEAD_NS;
            while (closed && div_en) begin
                #(next_edge - $realtime) div_clk = 1'b1;
                #(REFERENCE_NS / 2.0) div_clk = 1'b0;
                next_edge += REFERENCE_NS * (1.0 - offset_ppm * 1e-6);
            end
        end else begin
            frequency = F0_HZ + STEP_HZ * band + KVCO_HZ * (vtune - 0.60);
            period = 2.0 * ratio / frequency * 1e9;
            #(period / 2.0) div_clk = 1'b1;
            #(period / 2.0) div_clk = 1'b0;
        end
    end

    // APB
    task automatic apb(input bit write, input logic [5:0] address, input logic [31:0] data,
                       output logic [31:0] read, output logic error);
        @(negedge ref_clk);
        psel    = 1'b1;
        pwrite  = write;
        paddr   = address;
        pwdata  = data;
        penable = 1'b0;
        @(negedge ref_clk);
        penable = 1'b1;
        #1;
        read  = prdata;
        error = pslverr;
        @(posedge ref_clk);
        #1;
        psel    = 1'b0;
        penable = 1'b0;
        pwrite  = 1'b0;
    endtask

    task automatic write_register(input logic [5:0] address, input logic [31:0] data);
        logic [31:0] unused;
        logic        error;
        apb(1'b1, address, data, unused, error);
        $display("WRITE %0d %h error %b", address, data, error);
    endtask

    task automatic read_register(input logic [5:0] address, output logic [31:0] data);
        logic error;
        apb(1'b0, address, 32'd0, data, error);
    endtask

    task automatic report();
        logic [31:0] status, count;
        read_register(6'd8, status);
        read_register(6'd9, count);
        $display("STATUS locked %0d cal_done %0d cal_fail %0d lost_lock %0d out_of_window %0d standby %0d band %0d trim %0d state %0d difference %0d irq %0d at %.3f us",
                 status[0], status[1], status[2], status[3], status[4], status[5], status[12:8],
                 status[21:16], status[31:28], $signed(count), irq, $realtime / 1000.0);
    endtask

    task automatic wait_state(input int state, input real timeout_us);
        real start;
        start = $realtime;
        while (dut.sequencer.current != state && $realtime - start < timeout_us * 1000.0)
            @(posedge ref_clk);
    endtask

    // EVENTS
    real last_reference;

    always @(posedge ref_clk) last_reference = $realtime;
    always @(posedge locked) $display("EVENT locked 1 at %.3f us", $realtime / 1000.0);
    always @(negedge locked) if ($realtime > 0) $display("EVENT locked 0 at %.3f us", $realtime / 1000.0);
    always @(posedge irq) $display("EVENT irq 1 at %.3f us", $realtime / 1000.0);
    always @(posedge pump_en) $display("EVENT closed at %.3f us", $realtime / 1000.0);
    always @(negedge pfd_hold) $display("EVENT pfd_release at %.4f ns div_en %b", $realtime, div_en);
    always @(posedge div_en) $display("EVENT div_release at %.4f ns", $realtime);
    always @(preset_search) if ($realtime > 0)
        $display("SEARCH %b preset_en %b state %0d", preset_search, preset_en, dut.sequencer.current);

    // MAIN
    string       case_name;
    logic [31:0] word;
    real         hold_us;

    initial begin
        rst_n   = 1'b0;
        ref_run = 1'b1;
        psel    = 1'b0;
        penable = 1'b0;
        pwrite  = 1'b0;
        paddr   = '0;
        pwdata  = '0;
        if (!$value$plusargs("closed_v=%f", closed_v)) closed_v = 0.60;
        if (!$value$plusargs("offset_ppm=%f", offset_ppm)) offset_ppm = 0.0;
        if (!$value$plusargs("hold_us=%f", hold_us)) hold_us = 40.0;
        void'($value$plusargs("case=%s", case_name));
        vtune = 0.60;

        #100 rst_n = 1'b1;

        // register writes given as +w<address>=<hex>, in address order
        for (int address = 0; address < 64; address++)
            if ($value$plusargs($sformatf("w%0d=%%h", address), word)) write_register(6'(address), word);

        if (case_name == "calibrate") begin
            wait (dut.sequencer.current == 4'd7 || dut.sequencer.current == 4'd13);
            report();
        end
        else if (case_name == "lock") begin
            wait (dut.sequencer.current == 4'd7 || dut.sequencer.current == 4'd13);
            report();
            #(hold_us * 1000.0);
            report();
        end
        else if (case_name == "reference_loss") begin
            wait (locked);
            #2000;
            ref_run = 1'b0;
            #1000;
            $display("STOPPED locked %b irq %b", locked, irq);
            ref_run = 1'b1;
            #2000;
            report();
        end
        else if (case_name == "chain") begin
            logic [31:0] second_ratio, second_ctrl;
            void'($value$plusargs("ratio2=%h", second_ratio));
            void'($value$plusargs("ctrl2=%h", second_ctrl));
            wait (locked);
            report();
            write_register(6'd0, second_ctrl);
            write_register(6'd1, second_ratio);
            #1000;
            wait (dut.sequencer.current == 4'd7 || dut.sequencer.current == 4'd13);
            report();
        end
        else if (case_name == "recover") begin
            wait (locked);
            ref_run = 1'b0;
            #1000;
            ref_run = 1'b1;
            #40000;
            report();
            write_register(6'd0, 32'h21);
            report();
            write_register(6'd0, 32'h09);
            wait_state(2, 1.0);
            $display("RESTARTED state %0d", dut.sequencer.current);
            wait (locked);
            report();
        end
        else if (case_name == "standby") begin
            wait (locked);
            #1000;
            write_register(6'd0, 32'h03);
            wait_state(11, 20.0);
            $display("PARKED tap %0d preset_en %b pump_en %b pfd_hold %b osc_en %b div_en %b",
                     tap, preset_en, pump_en, pfd_hold, osc_en, div_en);
            #3000;
            write_register(6'd0, 32'h01);
            wait (!pfd_hold);
            $display("RELEASED last reference edge %.4f ns", last_reference);
            wait (locked);
            report();
        end
        else if (case_name == "registers") begin
            logic [31:0] read;
            logic        error;
            for (int address = 0; address < 64; address++) begin
                apb(1'b0, 6'(address), 32'd0, read, error);
                $display("READ %0d %h error %b", address, read, error);
            end
        end
        else $fatal(1, "unknown case %s", case_name);
        $finish;
    end

endmodule
