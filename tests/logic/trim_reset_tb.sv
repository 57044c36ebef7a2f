// Trim search reset test
`timescale 1ns / 1ps

module trim_reset_tb;

    localparam real REF_PERIOD_NS = 1000.0;
    localparam real OSC_PERIOD_NS = 125.0;
    localparam int  SEARCH_LIMIT  = 32000;

    logic        ref_clk = 1'b0;
    logic        clk = 1'b0;
    logic        rst_n;
    logic        start = 1'b0;
    logic        load = 1'b0;
    logic [19:0] target_count = 20'd32000;
    logic [15:0] window_length = 16'd4000;
    `include "trim_dut.svh"

    int reset_failures = 0;
    int checks = 0;
    bit oscillator_on = 1'b0;

    // Clocks
    always #(REF_PERIOD_NS / 2.0) ref_clk = ~ref_clk;

    initial forever begin
        #(OSC_PERIOD_NS / 2.0);
        if (oscillator_on) clk = ~clk;
    end

    function automatic void fail(input string message);
        reset_failures++;
        if (reset_failures <= 40) $display("FAIL: %s", message);
    endfunction

    // Any x or z on an output fails
    function automatic void check_known(input string phase);
        checks++;
        if ($isunknown(code))       fail($sformatf("%s: code %b", phase, code));
        if ($isunknown(sel_hi))     fail($sformatf("%s: sel_hi %b", phase, sel_hi));
        if ($isunknown(sel_lo))     fail($sformatf("%s: sel_lo %b", phase, sel_lo));
        if ($isunknown(count))      fail($sformatf("%s: count %b", phase, count));
        if ($isunknown(busy))       fail($sformatf("%s: busy %b", phase, busy));
        if ($isunknown(done))       fail($sformatf("%s: done %b", phase, done));
        if ($isunknown(stuck_low))  fail($sformatf("%s: stuck_low %b", phase, stuck_low));
        if ($isunknown(stuck_high)) fail($sformatf("%s: stuck_high %b", phase, stuck_high));
    endfunction

    // Reset values: the middle code, no result and no flag
    function automatic void check_reset_values(input string phase);
        check_known(phase);
        if (code !== 6'd32 || sel_hi !== 8'b0001_0000 || sel_lo !== 8'b0000_0001)
            fail($sformatf("%s: code %0d, sel_hi %b, sel_lo %b instead of code 32", phase, code, sel_hi, sel_lo));
        if (count !== '0 || busy !== 1'b0 || done !== 1'b0 || stuck_low !== 1'b0 || stuck_high !== 1'b0)
            fail($sformatf("%s: count %0d busy %b done %b stuck %b%b", phase, count, busy, done, stuck_low, stuck_high));
    endfunction

    task automatic hold_reset(input int cycles, input string phase);
        rst_n = 1'b0;
        #1;
        check_reset_values({phase, ", at reset"});
        repeat (cycles) begin
            @(negedge ref_clk);
            check_reset_values({phase, ", in reset"});
        end
        rst_n = 1'b1;
    endtask

    task automatic watch(input int cycles, input string phase);
        repeat (cycles) begin
            @(negedge ref_clk);
            check_known(phase);
        end
    endtask

    // Start a search at the reset target and window, checking every cycle until it ends
    task automatic search(input string phase);
        int cycles = 0;
        @(negedge ref_clk) start = 1'b1;
        @(negedge ref_clk) start = 1'b0;
        while (done !== 1'b1 && cycles < SEARCH_LIMIT) begin
            @(negedge ref_clk);
            check_known(phase);
            cycles++;
        end
        if (done !== 1'b1) fail($sformatf("%s: no result after %0d reference cycles", phase, cycles));
        else $display("trim_reset_tb: %s ended at code %0d after %0d reference cycles", phase, code, cycles);
        $fflush;
    endtask

    initial begin
        // Power-up with the oscillator stopped. rst_n starts unknown, so driving it low gives the falling edge
        // that an asynchronous reset needs in simulation, as the level does in silicon.
        $display("trim_reset_tb: power-up, oscillator stopped");
        hold_reset(8, "power-up");
        watch(8, "power-up, released, oscillator stopped");
        oscillator_on = 1'b1;
        watch(8, "power-up, oscillator started");
        search("first search");

        // Reset in the middle of a window
        $display("trim_reset_tb: reset during a search");
        @(negedge ref_clk) start = 1'b1;
        @(negedge ref_clk) start = 1'b0;
        repeat (2000) @(negedge ref_clk);
        hold_reset(4, "reset during a window");
        watch(8, "after reset during a window");
        search("search after reset during a window");

        // Reset while the count is handed over
        $display("trim_reset_tb: reset during the handshake");
        @(negedge ref_clk) start = 1'b1;
        @(negedge ref_clk) start = 1'b0;
        wait (dut.request === 1'b1);
        @(negedge ref_clk);
        hold_reset(2, "reset during the handshake");
        watch(8, "after reset during the handshake");
        search("search after reset during the handshake");

        // Reset with the oscillator stopped, then a search that must wait for it
        $display("trim_reset_tb: reset with the oscillator stopped");
        oscillator_on = 1'b0;
        hold_reset(4, "oscillator stopped");
        watch(8, "released, oscillator stopped");
        @(negedge ref_clk) start = 1'b1;
        @(negedge ref_clk) start = 1'b0;
        watch(5000, "search with the oscillator stopped");
        oscillator_on = 1'b1;
        hold_reset(4, "oscillator restarted");
        watch(8, "after the oscillator restarted");
        search("search after the oscillator restarted");

        $display("trim_reset_tb: %0d checks", checks);
        $display("reset_failures = %0d", reset_failures);
        $finish;
    end

endmodule
