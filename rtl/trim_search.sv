// Trim code search

module trim_search #(
    parameter int unsigned REF_HZ        = 1_000_000,
    parameter int unsigned TARGET_HZ     = 8_000_000,
    parameter int unsigned COUNT_BITS    = 20,
    parameter int unsigned WINDOW_BITS   = 16,
    parameter int unsigned MIN_WINDOW    = 4000,
    parameter int unsigned WINDOW_RESET  = 4000,
    parameter int unsigned TARGET_RESET  = TARGET_HZ / 1000 * WINDOW_RESET / (REF_HZ / 1000),
    parameter int unsigned SETTLE_CYCLES = 16
) (
    input  logic                   ref_clk,
    input  logic                   rst_n,
    input  logic                   clk,
    input  logic                   start,
    input  logic                   load,
    input  logic [COUNT_BITS-1:0]  target_count,
    input  logic [WINDOW_BITS-1:0] window_length,
    output logic [5:0]             code,
    output logic [7:0]             sel_hi,
    output logic [7:0]             sel_lo,
    output logic [COUNT_BITS-1:0]  count,
    output logic                   busy,
    output logic                   done,
    output logic                   stuck_low,
    output logic                   stuck_high
);

    localparam logic [5:0] CODE_RESET = 6'd32;

    typedef enum logic [2:0] {
        IDLE,
        SETTLE,
        WINDOW,
        COLLECT,
        DECIDE,
        FINISH
    } state_t;

    // Reset release, one synchroniser per domain
    logic [1:0] ref_reset_sync;
    logic [1:0] osc_reset_sync;
    logic       ref_rst_n;
    logic       osc_rst_n;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) ref_reset_sync <= '0;
        else        ref_reset_sync <= {ref_reset_sync[0], 1'b1};
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) osc_reset_sync <= '0;
        else        osc_reset_sync <= {osc_reset_sync[0], 1'b1};
    end

    assign ref_rst_n = ref_reset_sync[1];
    assign osc_rst_n = osc_reset_sync[1];

    // Oscillator domain: count while the synchronised gate is high
    logic                  gate;
    logic                  acknowledge;
    logic [1:0]            gate_sync;
    logic                  gate_seen;
    logic [1:0]            acknowledge_sync;
    logic                  request;
    logic [COUNT_BITS-1:0] osc_count;

    always_ff @(posedge clk or negedge osc_rst_n) begin
        if (!osc_rst_n) begin
            gate_sync        <= '0;
            gate_seen        <= 1'b0;
            acknowledge_sync <= '0;
            request          <= 1'b0;
            osc_count        <= '0;
        end else begin
            gate_sync        <= {gate_sync[0], gate};
            gate_seen        <= gate_sync[1];
            acknowledge_sync <= {acknowledge_sync[0], acknowledge};

            if (gate_sync[1]) osc_count <= gate_seen ? osc_count + 1'b1 : COUNT_BITS'(1);

            // Raise the request once the count has frozen, drop it on the acknowledge
            if (acknowledge_sync[1])            request <= 1'b0;
            else if (gate_seen && !gate_sync[1]) request <= 1'b1;
        end
    end

    // Reference domain: four-phase handshake for the frozen count
    logic [1:0] request_sync;
    logic       capture;
    logic       handshake_idle;

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            request_sync <= '0;
            acknowledge  <= 1'b0;
        end else begin
            request_sync <= {request_sync[0], request};
            acknowledge  <= request_sync[1];
        end
    end

    // osc_count cannot change between request and acknowledge, so the whole bus is taken in one cycle
    assign capture        = request_sync[1] && !acknowledge;
    assign handshake_idle = !request_sync[1] && !acknowledge;

    // Search state
    state_t                 state;
    logic [COUNT_BITS-1:0]  target;
    logic [WINDOW_BITS-1:0] window;
    logic [WINDOW_BITS-1:0] timer;
    logic [5:0]             base;
    logic [2:0]             bit_index;
    logic                   zero_check;
    logic [COUNT_BITS-1:0]  above_count;
    logic [COUNT_BITS-1:0]  below_count;
    logic [5:0]             next_base;

    assign next_base = (count > target) ? code : base;

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            state       <= IDLE;
            target      <= COUNT_BITS'(TARGET_RESET);
            window      <= WINDOW_BITS'(WINDOW_RESET);
            timer       <= '0;
            gate        <= 1'b0;
            code        <= CODE_RESET;
            count       <= '0;
            base        <= '0;
            bit_index   <= '0;
            zero_check  <= 1'b0;
            above_count <= '0;
            below_count <= '0;
            busy        <= 1'b0;
            done        <= 1'b0;
            stuck_low   <= 1'b0;
            stuck_high  <= 1'b0;
        end else begin
            if (capture) count <= osc_count;

            case (state)
                IDLE: begin
                    // Load the target and window, never shorter than MIN_WINDOW
                    if (load) begin
                        target <= target_count;
                        window <= (window_length < WINDOW_BITS'(MIN_WINDOW)) ? WINDOW_BITS'(MIN_WINDOW)
                                                                            : window_length;
                    end

                    // Start from the middle code
                    if (start) begin
                        state      <= SETTLE;
                        timer      <= WINDOW_BITS'(SETTLE_CYCLES - 1);
                        code       <= CODE_RESET;
                        base       <= '0;
                        bit_index  <= 3'd5;
                        zero_check <= 1'b0;
                        busy       <= 1'b1;
                        done       <= 1'b0;
                        stuck_low  <= 1'b0;
                        stuck_high <= 1'b0;
                    end
                end

                // Let the oscillator settle on the new code
                SETTLE: begin
                    if (timer != '0) begin
                        timer <= timer - 1'b1;
                    end else if (handshake_idle) begin
                        gate  <= 1'b1;
                        timer <= window - 1'b1;
                        state <= WINDOW;
                    end
                end

                // Hold the gate for exactly window cycles
                WINDOW: begin
                    if (timer != '0) begin
                        timer <= timer - 1'b1;
                    end else begin
                        gate  <= 1'b0;
                        state <= COLLECT;
                    end
                end

                COLLECT: begin
                    if (capture) state <= DECIDE;
                end

                // Keep the trial bit while the count is above target, since frequency falls as the code rises
                DECIDE: begin
                    if (zero_check) begin
                        if (count > target) begin
                            above_count <= count;
                            state       <= FINISH;
                        end else begin
                            stuck_low <= 1'b1;
                            done      <= 1'b1;
                            busy      <= 1'b0;
                            state     <= IDLE;
                        end
                    end else begin
                        if (count > target) above_count <= count;
                        else                below_count <= count;
                        base <= next_base;

                        if (bit_index == 3'd0) begin
                            state <= FINISH;
                        end else begin
                            code      <= next_base | (6'd1 << (bit_index - 1'b1));
                            bit_index <= bit_index - 1'b1;
                            timer     <= WINDOW_BITS'(SETTLE_CYCLES - 1);
                            state     <= SETTLE;
                        end
                    end
                end

                // Code 0 has not been measured when every trial fell below target
                FINISH: begin
                    if (base == 6'd63) begin
                        code       <= base;
                        stuck_high <= 1'b1;
                        done       <= 1'b1;
                        busy       <= 1'b0;
                        state      <= IDLE;
                    end else if (base == 6'd0 && !zero_check) begin
                        code       <= 6'd0;
                        zero_check <= 1'b1;
                        timer      <= WINDOW_BITS'(SETTLE_CYCLES - 1);
                        state      <= SETTLE;
                    end else begin
                        // Keep the nearer of base and base + 1, which bracket the target
                        code  <= (above_count - target <= target - below_count) ? base : base + 1'b1;
                        done  <= 1'b1;
                        busy  <= 1'b0;
                        state <= IDLE;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

    // Select lines
    trim_decode decode (
        .code  (code),
        .sel_hi(sel_hi),
        .sel_lo(sel_lo)
    );

endmodule
