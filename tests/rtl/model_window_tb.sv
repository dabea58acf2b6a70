// Lock window of the loop model: the comparator's vtune held at one voltage once the loop has locked.
module model_window_tb;
    timeunit 1ns;
    timeprecision 1fs;

    logic        rst_n, ref_run, ref_clk;
    logic        psel, penable, pwrite;
    logic [5:0]  paddr;
    logic [31:0] pwdata, prdata;
    logic        pready, pslverr, locked, irq;

    klavet_model model (
        .rst_n   (rst_n),
        .ref_run (ref_run),
        .ref_clk (ref_clk),
        .psel    (psel),
        .penable (penable),
        .pwrite  (pwrite),
        .paddr   (paddr),
        .pwdata  (pwdata),
        .prdata  (prdata),
        .pready  (pready),
        .pslverr (pslverr),
        .locked  (locked),
        .irq     (irq)
    );

    task automatic write_register(input logic [5:0] address, input logic [31:0] data);
        @(negedge ref_clk);
        psel    = 1'b1;
        pwrite  = 1'b1;
        paddr   = address;
        pwdata  = data;
        penable = 1'b0;
        @(negedge ref_clk);
        penable = 1'b1;
        @(posedge ref_clk);
        #1;
        if (pslverr) $fatal(1, "model window: write of %h to %0d refused", data, address);
        psel    = 1'b0;
        penable = 1'b0;
        pwrite  = 1'b0;
    endtask

    real         held_vtune;
    int          hold_cycles, waited;
    logic [31:0] override_word;
    bit          rose;

    initial begin
        rst_n   = 1'b0;
        ref_run = 1'b0;
        psel    = 1'b0;
        penable = 1'b0;
        pwrite  = 1'b0;
        paddr   = '0;
        pwdata  = '0;
        if (!$value$plusargs("vtune=%f", held_vtune)) $fatal(1, "model window: +vtune=V is missing");
        if (!$value$plusargs("override=%h", override_word)) $fatal(1, "model window: +override=HEX is missing");
        if (!$value$plusargs("hold=%d", hold_cycles)) hold_cycles = 1000;

        // lock at ratio 12, spread off, on the given band and trim
        ref_run = 1'b1;
        #100 rst_n = 1'b1;
        write_register(6'd0, 32'h1);
        write_register(6'd1, 32'd12 << 24);
        write_register(6'd6, override_word);
        waited = 0;
        while (locked !== 1'b1 && waited < 20000) begin
            @(posedge ref_clk);
            waited++;
        end
        $display("LOCKED %b irq %b vtune %.4f after %0d cycles", locked, irq, model.vtune, waited);

        // the window check reads vtune only through the comparator
        force model.analog.comparator_vtune = held_vtune;
        rose = 0;
        repeat (hold_cycles) begin
            @(posedge ref_clk);
            if (irq === 1'b1) rose = 1;
        end
        $display("HELD %.4f irq_rose %0d locked %b out_of_window %b state %0d", held_vtune, rose,
                 locked, model.logic_top.out_of_window, model.logic_top.state);
        $finish;
    end

endmodule
