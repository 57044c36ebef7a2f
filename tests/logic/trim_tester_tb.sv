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
    logic [5:0]  code;
    logic [7:0]  sel_hi;
    logic [7:0]  sel_lo;
    logic [19:0] count;
    logic        busy;
    logic        done;
    logic        stuck_low;
    logic        stuck_high;

    trim_search dut (
        .ref_clk      (ref_clk),
        .rst_n        (rst_n),
        .clk          (clk),
        .start        (start),
        .load         (load),
        .target_count (target_count),
        .window_length(window_length),
        .code         (code),
        .sel_hi       (sel_hi),
        .sel_lo       (sel_lo),
        .count        (count),
        .busy         (busy),
        .done         (done),
        .stuck_low    (stuck_low),
        .stuck_high   (stuck_high)
    );

    real frequency [0:63];
    int  windows = 0;
    int  bad_select = 0;
    real period = 125.0;

    // Tester reference clock
    always #(REF_PERIOD_NS / 2.0) ref_clk = ~ref_clk;

    // Code seen by the ladder, -1 unless each select byte is one-hot
    function automatic int ladder_code(input logic [7:0] hi, input logic [7:0] lo);
        int group = -1;
        int column = -1;
        for (int i = 0; i < 8; i++) begin
            if (hi[i] === 1'b1) group = (group == -1) ? i : -2;
            else if (hi[i] !== 1'b0) group = -2;
            if (lo[i] === 1'b1) column = (column == -1) ? i : -2;
            else if (lo[i] !== 1'b0) column = -2;
        end
        return (group < 0 || column < 0) ? -1 : 8 * group + column;
    endfunction

    // Oscillator at the table's frequency of the selected code
    always @(sel_hi or sel_lo) begin
        int selected;
        selected = ladder_code(sel_hi, sel_lo);
        if (selected < 0) bad_select++;
        else period = 1.0e9 / frequency[selected];
    end

    always begin
        clk = 1'b1; #(period / 2.0);
        clk = 1'b0; #(period / 2.0);
    end

    always @(posedge dut.gate) begin
        windows++;
        $display("trim_tester_tb: window %0d at code %0d", windows, ladder_code(sel_hi, sel_lo));
    end

    // Read the frequency table
    task automatic read_table();
        string path;
        int    file;
        int    code_read;
        real   hz;
        if (!$value$plusargs("table=%s", path)) $fatal(1, "trim_tester_tb: no +table=FILE given");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "trim_tester_tb: cannot open %s", path);
        for (int row = 0; row < 64; row++) begin
            if ($fscanf(file, "%d %f\n", code_read, hz) != 2 || code_read != row || hz <= 0.0)
                $fatal(1, "trim_tester_tb: %s row %0d is not 'code f_hz' for code %0d", path, row, row);
            frequency[row] = hz;
        end
        $fclose(file);
    endtask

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
