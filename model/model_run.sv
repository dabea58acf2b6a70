// Scripted run of the loop model: register accesses, waits and reports from a command file.
`timescale 1ns / 1fs

`ifndef MODULATOR
`define MODULATOR dut.logic_top.divider_side.modulator
`endif

module model_run;
    import model_parameters::*;

    logic        rst_n, ref_run, ref_clk;
    logic        psel, penable, pwrite;
    logic [5:0]  paddr;
    logic [31:0] pwdata, prdata;
    logic        pready, pslverr, locked, irq;

    klavet_model dut (
        .rst_n(rst_n), .ref_run(ref_run), .ref_clk(ref_clk), .psel(psel), .penable(penable),
        .pwrite(pwrite), .paddr(paddr), .pwdata(pwdata), .prdata(prdata), .pready(pready),
        .pslverr(pslverr), .locked(locked), .irq(irq)
    );

    // COMMANDED RATIO AND SPREAD DIRECTION
    // Read from the logic's modulator by name, because no port carries them. The target is
    // logged before the edge updates it, so it is the value in force in the ending period.
    always @(posedge dut.div_clk)
        if (dut.analog.logging) $fdisplay(dut.analog.log_fd, "C %0d", `MODULATOR.target);

    // APB
    task apb(input bit write, input logic [5:0] address, input logic [31:0] data, output logic [31:0] read, output logic error);
        @(negedge ref_clk);
        psel = 1'b1;
        penable = 1'b0;
        pwrite = write;
        paddr = address;
        pwdata = data;
        @(negedge ref_clk);
        penable = 1'b1;
        @(posedge ref_clk);
        read = prdata;
        error = pslverr;
        @(negedge ref_clk);
        psel = 1'b0;
        penable = 1'b0;
    endtask

    task cycles(input int count);
        repeat (count) @(posedge ref_clk);
    endtask

    // COMMANDS
    int          fd, count, limit, address, waited;
    logic [31:0] value, read;
    logic        error;
    string       path, command, name;
    bit          direction;

    initial begin
        rst_n = 1'b0;
        ref_run = 1'b0;
        psel = 1'b0;
        penable = 1'b0;
        pwrite = 1'b0;
        paddr = '0;
        pwdata = '0;
        if (!$value$plusargs("script=%s", path)) $fatal(1, "model run: +script=FILE is missing");
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "model run: cannot open %s", path);
        #1 ref_run = 1'b1;

        forever begin
            if ($fscanf(fd, " %s", command) != 1) $fatal(1, "model run: %s has no end command", path);

            if (command == "reset") begin
                void'($fscanf(fd, " %d", count));
                rst_n = 1'b0;
                cycles(count);
                @(negedge ref_clk) rst_n = 1'b1;
            end else if (command == "write") begin
                if ($fscanf(fd, " %d %h", address, value) != 2) $fatal(1, "model run: bad write");
                apb(1'b1, address, value, read, error);
                $display("WRITE %0d %h error %0d at %.3f ns", address, value, error, $realtime);
                if (error) $fatal(1, "model run: write of %h to %0d refused", value, address);
            end else if (command == "read") begin
                void'($fscanf(fd, " %d", address));
                apb(1'b0, address, 32'd0, read, error);
                $display("READ %0d %h error %0d at %.3f ns", address, read, error, $realtime);
            end else if (command == "wait") begin
                void'($fscanf(fd, " %d", count));
                cycles(count);
            end else if (command == "until_locked") begin
                void'($fscanf(fd, " %d", limit));
                waited = 0;
                while (!locked && waited < limit) begin
                    @(posedge ref_clk);
                    waited++;
                end
                $display("EVENT %s at %.3f ns after %0d cycles irq %0d",
                         locked ? "locked" : "timeout", $realtime, waited, irq);
            end else if (command == "until_status") begin
                if ($fscanf(fd, " %h %d", value, limit) != 2) $fatal(1, "model run: bad until_status");
                waited = 0;
                read = '0;
                while ((read & value) == 0 && waited < limit) begin
                    cycles(16);
                    waited += 16;
                    apb(1'b0, 6'd8, 32'd0, read, error);
                end
                $display("EVENT %s at %.3f ns after %0d cycles status %h",
                         (read & value) != 0 ? "status" : "timeout", $realtime, waited, read);
            end else if (command == "until_vertex") begin
                void'($fscanf(fd, " %d", limit));
                waited = 0;
                direction = `MODULATOR.spread.down;
                while (`MODULATOR.spread.down == direction && waited < limit) begin
                    @(posedge ref_clk);
                    waited++;
                end
                $display("EVENT %s at %.3f ns after %0d cycles",
                         waited < limit ? "vertex" : "timeout", $realtime, waited);
            end else if (command == "log") begin
                void'($fscanf(fd, " %d", count));
                if (count && dut.analog.log_fd == 0) $fatal(1, "model run: logging without +log");
                dut.analog.logging = count;
            end else if (command == "mark") begin
                void'($fscanf(fd, " %s", name));
                if (dut.analog.log_fd != 0) $fdisplay(dut.analog.log_fd, "M %s %.7f", name, $realtime);
                $display("MARK %s at %.7f ns", name, $realtime);
            end else if (command == "monitor") begin
                dut.analog.monitor_reset();
            end else if (command == "report") begin
                void'($fscanf(fd, " %s", name));
                apb(1'b0, 6'd8, 32'd0, read, error);
                $display("REPORT %s time %.3f node_a_min %.6f node_a_max %.6f vtune_mean %.6f band %0d trim %0d locked %0d irq %0d status %h extrapolations %0d",
                         name, $realtime, dut.analog.node_a_min, dut.analog.node_a_max,
                         dut.analog.vtune_sum / (dut.analog.vtune_samples > 0 ? dut.analog.vtune_samples : 1),
                         dut.band, dut.trim, locked, irq, read, dut.analog.oscillator.extrapolations);
            end else if (command == "end") begin
                $finish;
            end else begin
                $fatal(1, "model run: unknown command '%s'", command);
            end
            $fflush();
        end
    end

endmodule
