// Trim search testbench against the model's frequencies
`timescale 1ns / 1fs

module trim_search_tb;

    localparam real REF_HZ        = 1.0e6;
    localparam real REF_PERIOD_NS = 1.0e9 / REF_HZ;
    localparam int  WINDOW        = 4000;
    localparam real STEP          = 1.00775;
    localparam int  SEARCH_LIMIT  = 32000;
    localparam real COUNT_SLACK   = 3.0;

    logic        ref_clk = 1'b0;
    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        start = 1'b0;
    logic        load = 1'b0;
    logic [19:0] target_count = '0;
    logic [15:0] window_length = 16'(WINDOW);
    `include "trim_dut.svh"
    `include "trim_table.svh"

    int  failures = 0;
    int  searches = 0;

    // Tester reference clock
    always #(REF_PERIOD_NS / 2.0) ref_clk = ~ref_clk;


    function automatic void fail(input string message);
        failures++;
        if (failures <= 40) $display("FAIL: %s", message);
    endfunction

    // Oscillator at the table's frequency of the selected code
    int  edge_change = 0;

    initial begin
        forever begin
            // Gain or drop one rising edge in this period when asked
            if (edge_change > 0) begin
                clk = 1'b1; #(period / 4.0);
                clk = 1'b0; #(period / 4.0);
                clk = 1'b1; #(period / 4.0);
                clk = 1'b0; #(period / 4.0);
                edge_change = 0;
            end else if (edge_change < 0) begin
                clk = 1'b0; #(period);
                edge_change = 0;
            end else begin
                clk = 1'b1; #(period / 2.0);
                clk = 1'b0; #(period / 2.0);
            end
        end
    end

    // Count errors at the window edges, one of nine combinations for each window in turn
    int  pattern = 0;
    int  windows = 0;
    int  open_change;
    int  close_change;
    int  window_code;

    always @(posedge dut.gate) begin
        int combination;
        combination  = (pattern + windows) % 9;
        open_change  = combination % 3 - 1;
        close_change = combination / 3 - 1;
        window_code  = ladder_code(sel_hi, sel_lo);
        windows++;
        edge_change = open_change;
        #(WINDOW * REF_PERIOD_NS - 4.0 * 1.0e9 / frequency[63]);
        edge_change = close_change;
    end

    // Check every handed-over count against the window and the edge errors
    always @(posedge ref_clk) begin
        if (dut.capture) begin
            real expected;
            @(posedge ref_clk);
            #1;
            if (window_code >= 0) begin
                expected = frequency[window_code] * WINDOW / REF_HZ + open_change + close_change;
                if (count < expected - 1.0 || count > expected + 1.0)
                    fail($sformatf("code %0d: count %0d, expected %.1f with edge changes %0d and %0d",
                                   window_code, count, expected, open_change, close_change));
            end
        end
    end

    // The count must hold while the request is up
    always @(dut.osc_count) begin
        if (dut.request === 1'b1) fail($sformatf("count changed to %0d during the handshake", dut.osc_count));
    end

    // Read the model's table
    // One search from a target frequency, checked against the table
    task automatic search(input real target_hz, input string label);
        real target;
        real distance [0:63];
        real nearest;
        int  cycles;
        int  result;
        bit  low_allowed;
        bit  low_required;
        bit  high_allowed;
        bit  high_required;

        target_count = 20'($rtoi(target_hz * WINDOW / REF_HZ + 0.5));
        target = target_count;
        pattern = searches;
        windows = 0;
        bad_select = 0;
        searches++;

        // Load the target and start
        @(negedge ref_clk) load = 1'b1;
        @(negedge ref_clk) load = 1'b0; start = 1'b1;
        @(negedge ref_clk) start = 1'b0;

        cycles = 0;
        while (!done && cycles < SEARCH_LIMIT) begin
            @(negedge ref_clk);
            cycles++;
        end
        if (!done) begin
            fail($sformatf("%s: no result after %0d reference cycles", label, SEARCH_LIMIT));
            return;
        end

        // Accept every code within the count errors of the nearest
        nearest = 1.0e30;
        for (int c = 0; c < 64; c++) begin
            distance[c] = frequency[c] * WINDOW / REF_HZ - target;
            if (distance[c] < 0.0) distance[c] = -distance[c];
            if (distance[c] < nearest) nearest = distance[c];
        end
        result = code;
        if (distance[result] > nearest + COUNT_SLACK)
            fail($sformatf("%s: target %0d counts, code %0d is %.1f counts off, the nearest is %.1f off",
                           label, target_count, result, distance[result], nearest));

        // Flags only for a target beyond either end
        low_required  = target > frequency[0] * WINDOW / REF_HZ + COUNT_SLACK;
        low_allowed   = target > frequency[0] * WINDOW / REF_HZ - COUNT_SLACK;
        high_required = target < frequency[63] * WINDOW / REF_HZ - COUNT_SLACK;
        high_allowed  = target < frequency[63] * WINDOW / REF_HZ + COUNT_SLACK;
        if ((stuck_low && !low_allowed) || (!stuck_low && low_required))
            fail($sformatf("%s: target %0d counts, stuck_low %0b", label, target_count, stuck_low));
        if ((stuck_high && !high_allowed) || (!stuck_high && high_required))
            fail($sformatf("%s: target %0d counts, stuck_high %0b", label, target_count, stuck_high));
        if (stuck_low && result != 0) fail($sformatf("%s: stuck_low with code %0d", label, result));
        if (stuck_high && result != 63) fail($sformatf("%s: stuck_high with code %0d", label, result));

        // Handshake and select lines
        if (busy) fail($sformatf("%s: busy with done", label));
        if (windows < 6 || windows > 7) fail($sformatf("%s: %0d windows", label, windows));
        if (bad_select != 0) fail($sformatf("%s: select bytes not one-hot for %0d periods", label, bad_select));
        if (ladder_code(sel_hi, sel_lo) != result)
            fail($sformatf("%s: select bytes %b %b for code %0d", label, sel_hi, sel_lo, result));
    endtask

    initial begin
        int c;
        read_table();
        $display("trim_search_tb: %.4f MHz at code 0 to %.4f MHz at code 63", frequency[0] / 1.0e6, frequency[63] / 1.0e6);

        // Reset
        repeat (4) @(negedge ref_clk);
        rst_n = 1'b1;
        repeat (4) @(negedge ref_clk);

        // The production target
        search(8.0e6, "8.00 MHz");
        $display("trim_search_tb: 8.00 MHz gives code %0d at %.4f MHz", code, frequency[code] / 1.0e6);

        // Both ends, then the points between codes
        search(frequency[0] * 1.05, "5% above code 0");
        search(frequency[0] * $sqrt(STEP), "half a step above code 0");
        search(frequency[63] / 1.05, "5% below code 63");
        search(frequency[63] / $sqrt(STEP), "half a step below code 63");
        for (c = 0; c < 64; c++) begin
            if (c < 2 || c > 61) search(frequency[c], $sformatf("code %0d", c));
            if (c < 63) begin
                search(0.75 * frequency[c] + 0.25 * frequency[c + 1], $sformatf("quarter step from code %0d", c));
                search(0.5 * frequency[c] + 0.5 * frequency[c + 1], $sformatf("half step from code %0d", c));
                search(0.25 * frequency[c] + 0.75 * frequency[c + 1], $sformatf("three quarters from code %0d", c));
            end
            if (c % 8 == 7) begin
                $display("trim_search_tb: %0d searches, %0d failures", searches, failures);
                $fflush;
            end
        end

        $display("trim_search_tb: %0d searches done", searches);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
