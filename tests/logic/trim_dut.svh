// Trim search under test, its outputs, and the ladder's view of its select bytes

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
