// ============================================================================
// sescan_lock_detect.sv          CDR lock from votes and edge agreement
// ============================================================================
module sescan_lock_detect (
    input  logic        clk100,
    input  logic        rst100_n,
    input  logic        enable,
    input  logic [3:0]  window_log2,
    input  logic [3:0]  balance_shift,
    input  logic [4:0]  early,
    input  logic [4:0]  late,
    input  logic [7:0]  d0,
    input  logic [7:0]  d1,
    input  logic [7:0]  e0,
    input  logic [7:0]  e1,
    output logic        locked,
    output logic        noise,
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
    logic        last_good;
    logic        last_d1;
    logic        last_e1;
    logic [15:0] wrong_edges;
    logic [4:0]  wrong_word;
    logic [16:0] wrong_sum;
    logic [16:0] wrong_total;
    logic [16:0] wrong_held;
    logic        agreeing;
    logic        good;

    // At most one disagreement for every 8 votes. Noise gives about one in 2
    // whatever offset the slicers share, and a locked lane almost none (0.50
    // and 0 on the logic bench). The votes are the reference, not the equal
    // pairs, because a shared offset makes most pairs of noise equal and
    // agreeing.
    localparam int AgreeShift = 3;

    // ------------------------------------------------------------------------
    // Edge agreement
    // ------------------------------------------------------------------------
    // Serial order is d0[j], e0[j], d1[j], e1[j], d0[j+1]. The last edge of a
    // word is counted with the next word's first bit, so the disagreements
    // run one word behind the votes.
    always_comb
        for (int j = 0; j < 8; j++) begin
            wrong_edges[2 * j] = d0[j] == d1[j] && e0[j] != d0[j];
            if (j == 0)
                wrong_edges[1] = last_d1 == d0[0] && last_e1 != last_d1;
            else
                wrong_edges[2 * j + 1] = d1[j - 1] == d0[j] && e1[j - 1] != d1[j - 1];
        end

    function automatic logic [4:0] count16(input logic [15:0] value);
        logic [1:0] pairs [8];
        logic [2:0] quads [4];
        logic [3:0] octets [2];
        for (int p = 0; p < 8; p++) pairs[p] = {1'b0, value[2 * p]} + {1'b0, value[2 * p + 1]};
        for (int q = 0; q < 4; q++) quads[q] = {1'b0, pairs[2 * q]} + {1'b0, pairs[2 * q + 1]};
        for (int o = 0; o < 2; o++) octets[o] = {1'b0, quads[2 * o]} + {1'b0, quads[2 * o + 1]};
        return {1'b0, octets[0]} + {1'b0, octets[1]};
    endfunction

    always_ff @(posedge clk100 or negedge rst100_n) begin
        if (!rst100_n) begin
            last_d1    <= 1'b0;
            last_e1    <= 1'b0;
            wrong_word <= '0;
        end else begin
            last_d1    <= d1[7];
            last_e1    <= e1[7];
            wrong_word <= count16(wrong_edges);
        end
    end

    sescan_window window (
        .clk100   (clk100),
        .rst100_n (rst100_n),
        .log2     (window_log2),
        .words    (window_words),
        .last     (window_last)
    );

    // ------------------------------------------------------------------------
    // Tests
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
    assign agreeing  = {1'b0, wrong_held} <= (votes_held >> AgreeShift);
    assign good      = balanced && agreeing;

    // ------------------------------------------------------------------------
    // Windows
    // ------------------------------------------------------------------------
    // Lock is declared after two good windows in a row and dropped after two
    // that fail either test. The noise flag holds the edge test's last
    // verdict while the detector is stopped, so it survives a lock time-out.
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
            wrong_sum      <= '0;
            wrong_total    <= '0;
            wrong_held     <= '0;
            last_good  <= 1'b0;
            locked         <= 1'b0;
            noise          <= 1'b0;
        end else if (!enable) begin
            timer         <= '0;
            early_sum     <= '0;
            late_sum      <= '0;
            wrong_sum     <= '0;
            judge         <= 1'b0;
            judge_held    <= 1'b0;
            last_good <= 1'b0;
            locked        <= 1'b0;
        end else begin
            judge      <= 1'b0;
            judge_held <= judge;
            if (judge) begin
                votes_held     <= votes;
                imbalance_held <= imbalance;
                wrong_held     <= wrong_total;
            end

            if (timer == window_last) begin
                timer       <= '0;
                early_sum   <= '0;
                late_sum    <= '0;
                early_total <= early_sum + {12'd0, early};
                late_total  <= late_sum + {12'd0, late};
                wrong_sum   <= '0;
                wrong_total <= wrong_sum + {12'd0, wrong_word};
                judge       <= 1'b1;
            end else begin
                timer     <= timer + 13'd1;
                early_sum <= early_sum + {12'd0, early};
                late_sum  <= late_sum + {12'd0, late};
                wrong_sum <= wrong_sum + {12'd0, wrong_word};
            end

            if (judge_held) begin
                last_good <= good;
                noise         <= !agreeing;
                if (good && last_good)   locked <= 1'b1;
                if (!good && !last_good) locked <= 1'b0;
            end
        end
    end

    assign window_early = early_total[16] ? 16'hffff : early_total[15:0];
    assign window_late  = late_total[16] ? 16'hffff : late_total[15:0];

endmodule
