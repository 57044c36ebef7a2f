// Trim search as the tester runs it
`timescale 1ns / 1ps

module trim_tester_tb;

    localparam real REF_HZ        = 1.0e6;
    localparam real REF_PERIOD_NS = 1.0e9 / REF_HZ;
    localparam int  WINDOW        = 4000;
    localparam int  TARGET_COUNT  = 32000;
    localparam int  SEARCH_LIMIT  = 40000;

    logic        ref_clk = 1'b0;
    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        start = 1'b0;
    logic        load = 1'b0;
    logic [19:0] target_count = 20'(TARGET_COUNT);
    logic [15:0] window_length = 16'(WINDOW);
    `include "trim_dut.svh"
    `include "trim_table.svh"

    int  windows = 0;

    // Tester reference clock
    always #(REF_PERIOD_NS / 2.0) ref_clk = ~ref_clk;


    // Oscillator at the table's frequency of the selected code
    always begin
        clk = 1'b1; #(period / 2.0);
        clk = 1'b0; #(period / 2.0);
    end

    always @(posedge dut.gate) begin
        windows++;
        $display("trim_tester_tb: window %0d at code %0d", windows, ladder_code(sel_hi, sel_lo));
    end

    initial begin
        int cycles;
        read_table();

        // Release reset, load the production target and start
        repeat (4) @(negedge ref_clk);
        rst_n = 1'b1;
        repeat (4) @(negedge ref_clk);
        bad_select = 0;
        @(negedge ref_clk) load = 1'b1;
        @(negedge ref_clk) load = 1'b0; start = 1'b1;
        @(negedge ref_clk) start = 1'b0;

        // Wait for the result, bounded by count
        cycles = 0;
        while (!done && cycles < SEARCH_LIMIT) begin
            @(negedge ref_clk);
            cycles++;
        end
        if (!done) $fatal(1, "trim_tester_tb: no result after %0d reference cycles", SEARCH_LIMIT);
        if (busy) $fatal(1, "trim_tester_tb: busy with done");
        if (bad_select != 0) $fatal(1, "trim_tester_tb: select bytes not one-hot %0d times", bad_select);
        if (ladder_code(sel_hi, sel_lo) != code)
            $fatal(1, "trim_tester_tb: select bytes %b %b for code %0d", sel_hi, sel_lo, code);

        $display("trim_tester_tb: result after %0d windows and %0d reference cycles", windows, cycles);
        $display("result code %0d stuck_low %0b stuck_high %0b", code, stuck_low, stuck_high);
        $finish;
    end

endmodule
