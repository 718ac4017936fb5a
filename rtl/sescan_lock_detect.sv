// ============================================================================
// sescan_lock_detect.sv          CDR lock from vote balance over a window
// ============================================================================
module sescan_lock_detect (
    input  logic        clk100,
    input  logic        rst100_n,
    input  logic        enable,
    input  logic [3:0]  window_log2,
    input  logic [3:0]  balance_shift,
    input  logic [4:0]  early,
    input  logic [4:0]  late,
    output logic        locked,
    output logic [15:0] window_early,
    output logic [15:0] window_late
);

    logic [12:0] timer;
    logic [12:0] window_words;
    logic [12:0] window_last;
    logic [16:0] early_sum;
    logic [16:0] late_sum;
    logic [16:0] early_total;
    logic [16:0] late_total;
    logic        judge;
    logic        judge_held;
    logic [17:0] votes;
    logic [16:0] imbalance;
    logic [17:0] votes_held;
    logic [16:0] imbalance_held;
    logic        balanced;
    logic        last_balanced;

    sescan_window window (
        .clk100   (clk100),
        .rst100_n (rst100_n),
        .log2     (window_log2),
        .words    (window_words),
        .last     (window_last)
    );

    // ------------------------------------------------------------------------
    // Balance test
    // ------------------------------------------------------------------------
    // The totals of a window are judged two words after it ends, with the
    // vote count and imbalance registered in between, because the sum,
    // difference, shift and compares together fill the word clock at the
    // slow corner. A window with fewer votes than words is never balanced, so
    // a lane without transitions cannot pass for locked.
    assign votes     = {1'b0, early_total} + {1'b0, late_total};
    assign imbalance = early_total > late_total ? early_total - late_total : late_total - early_total;
    assign balanced  = {1'b0, imbalance_held} <= (votes_held >> balance_shift)
                       && votes_held >= {5'd0, window_words};

    // ------------------------------------------------------------------------
    // Windows
    // ------------------------------------------------------------------------
    // Lock is declared after two balanced windows in a row and dropped after
    // two unbalanced ones.
    always_ff @(posedge clk100 or negedge rst100_n) begin
        if (!rst100_n) begin
            timer          <= '0;
            early_sum      <= '0;
            late_sum       <= '0;
            early_total    <= '0;
            late_total     <= '0;
            judge          <= 1'b0;
            judge_held     <= 1'b0;
            votes_held     <= '0;
            imbalance_held <= '0;
            last_balanced  <= 1'b0;
            locked         <= 1'b0;
        end else if (!enable) begin
            timer         <= '0;
            early_sum     <= '0;
            late_sum      <= '0;
            judge         <= 1'b0;
            judge_held    <= 1'b0;
            last_balanced <= 1'b0;
            locked        <= 1'b0;
        end else begin
            judge      <= 1'b0;
            judge_held <= judge;
            if (judge) begin
                votes_held     <= votes;
                imbalance_held <= imbalance;
            end

            if (timer == window_last) begin
                timer       <= '0;
                early_sum   <= '0;
                late_sum    <= '0;
                early_total <= early_sum + {12'd0, early};
                late_total  <= late_sum + {12'd0, late};
                judge       <= 1'b1;
            end else begin
                timer     <= timer + 13'd1;
                early_sum <= early_sum + {12'd0, early};
                late_sum  <= late_sum + {12'd0, late};
            end

            if (judge_held) begin
                last_balanced <= balanced;
                if (balanced && last_balanced)   locked <= 1'b1;
                if (!balanced && !last_balanced) locked <= 1'b0;
            end
        end
    end

    assign window_early = early_total[16] ? 16'hffff : early_total[15:0];
    assign window_late  = late_total[16] ? 16'hffff : late_total[15:0];

endmodule
