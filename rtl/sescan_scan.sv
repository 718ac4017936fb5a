// ============================================================================
// sescan_scan.sv                 Eye scan controller and counters
// ============================================================================
module sescan_scan (
    input  logic        clk100,
    input  logic        rst100_n,
    input  logic        in_scan,
    input  logic        ready,
    input  logic        start,
    input  logic        amplitude,
    input  logic [5:0]  offset_request,
    input  logic [6:0]  dac_request,
    input  logic [3:0]  window_log2,
    input  logic [3:0]  settle,
    input  logic [15:0] timeout,
    input  logic [7:0]  d0,
    input  logic [7:0]  d1,
    input  logic [7:0]  s,
    input  logic [5:0]  cdr_code,
    output logic [5:0]  offset,
    output logic [6:0]  dac,
    output logic [2:0]  sel,
    output logic        busy,
    output logic        done,
    output logic        failed,
    output logic [2:0]  flags,
    output logic [15:0] count_a,
    output logic [15:0] count_b,
    output logic [15:0] count_c,
    output logic [15:0] count_d,
    output logic [5:0]  code_start,
    output logic [15:0] excursion_min,
    output logic [15:0] excursion_max,
    output logic [12:0] histogram [7]
);

    localparam logic [4:0] Pipeline  = 5'd4;
    localparam logic [6:0] DacZero   = 7'd64;
    localparam logic [3:0] SettleMin = 4'd4;

    localparam int FlagTimeout      = 0;
    localparam int FlagStartOutside = 1;
    localparam int FlagSettleFloor  = 2;

    typedef enum logic [1:0] {Idle, Wait, Settle, Count} state_t;

    state_t      state;
    logic        mode_amplitude;
    logic [12:0] timer;
    logic [12:0] window_last;
    logic [3:0]  window_held;
    logic [3:0]  settle_held;
    logic [19:0] time_left;
    logic        time_limited;
    logic        expired;
    logic [6:0]  bin;
    logic        d1_tail, s_tail;
    logic [3:0]  part_a, part_b, part_c, part_d;
    logic [5:0]  code_last;
    logic [5:0]  code_step;
    logic [15:0] position;
    logic [15:0] position_next;
    logic [15:0] above_min;
    logic [15:0] below_max;
    logic        new_min;
    logic        new_max;
    logic [3:0]  add_a, add_b, add_c, add_d;

    sescan_window window (
        .clk100   (clk100),
        .rst100_n (rst100_n),
        .log2     (window_held),
        /* verilator lint_off PINCONNECTEMPTY */
        // the scan needs only the last word of a window
        .words    (),
        /* verilator lint_on PINCONNECTEMPTY */
        .last     (window_last)
    );

    // ------------------------------------------------------------------------
    // Per-word counts
    // ------------------------------------------------------------------------
    // Counts run one word late, so the bit after the last d1 of a word (the
    // next word's first d0) is at hand. An offset below 32 lies between d0[j]
    // and d1[j], and from 32 between d1[j] and d0[j + 1]. Each word's counts
    // are registered as it arrives, all but that last pair, which is added a
    // word later from d1_tail, s_tail and the next d0[0]. The offset and
    // mode hold still from the start of Settle, so both halves see the same.
    function automatic logic [3:0] count8(input logic [7:0] value);
        logic [1:0] pairs [4];
        logic [2:0] quads [2];
        for (int p = 0; p < 4; p++) pairs[p] = {1'b0, value[2 * p]} + {1'b0, value[2 * p + 1]};
        for (int q = 0; q < 2; q++) quads[q] = {1'b0, pairs[2 * q]} + {1'b0, pairs[2 * q + 1]};
        return {1'b0, quads[0]} + {1'b0, quads[1]};
    endfunction

    logic [3:0] word_a, word_b, word_c, word_d;
    logic       tail_a, tail_b;

    always_comb begin
        logic [7:0] earlier, later, edges;

        earlier = offset[5] ? d1 : d0;
        later   = offset[5] ? {1'b0, d0[7:1]} : d1;
        edges   = (earlier ^ later) & {~offset[5], 7'h7f};

        // time scan: a transitions, b scan agrees with the later bit
        // amplitude scan: a ones, b ones read as zero, c zeros, d zeros read as one
        if (mode_amplitude) begin
            word_a = count8(d0);
            word_b = count8(d0 & ~s);
            word_c = count8(~d0);
            word_d = count8(~d0 & s);
        end else begin
            word_a = count8(edges);
            word_b = count8(edges & ~(s ^ later));
            word_c = '0;
            word_d = '0;
        end
    end

    assign tail_a = !mode_amplitude && offset[5] && (d1_tail ^ d0[0]);
    assign tail_b = tail_a && !(s_tail ^ d0[0]);
    assign add_a  = part_a + {3'd0, tail_a};
    assign add_b  = part_b + {3'd0, tail_b};
    assign add_c  = part_c;
    assign add_d  = part_d;

    // ------------------------------------------------------------------------
    // Code excursion
    // ------------------------------------------------------------------------
    // The CDR code moves at most a few codes a word, so each step taken as a
    // signed 6-bit difference unwraps it. The distances of the position
    // from its extremes are kept instead of comparing 16-bit values. A step
    // of at most 32 codes can pass an extreme only from a distance below 64,
    // so a 6-bit sum decides it.
    assign code_step     = cdr_code - code_last;
    assign position_next = position + {{10{code_step[5]}}, code_step};

    assign new_min = above_min[15:6] == '0
                     && $signed({2'b00, above_min[5:0]}) + $signed({{2{code_step[5]}}, code_step}) < 8'sd0;
    assign new_max = below_max[15:6] == '0
                     && $signed({2'b00, below_max[5:0]}) - $signed({{2{code_step[5]}}, code_step}) < 8'sd0;

    // ------------------------------------------------------------------------
    // Code histogram
    // ------------------------------------------------------------------------
    // Each counted word adds one to the bin of the code it followed, relative
    // to the start code: bins 0 to 6 hold -3 or less, -2 to +2, +3 or more.
    // The bin is one-hot and its compares are written out as bit tests, so
    // that no carry chain and no shared add lie ahead of the histogram.
    always_comb begin
        logic low;
        logic high;
        low  = position[15] && !(&position[14:1]);
        high = !position[15] && (|position[14:2] || &position[1:0]);
        bin  = '0;
        if (low)       bin[0] = 1'b1;
        else if (high) bin[6] = 1'b1;
        else begin
            case (position[2:0])
                3'b110:  bin[1] = 1'b1;
                3'b111:  bin[2] = 1'b1;
                3'b000:  bin[3] = 1'b1;
                3'b001:  bin[4] = 1'b1;
                default: bin[5] = 1'b1;
            endcase
        end
    end

    // ------------------------------------------------------------------------
    // Count time-out
    // ------------------------------------------------------------------------
    // SCAN_TIMEOUT is in units of 16 words, latched at START, and times the
    // whole count from START to its last word. Zero turns it off.
    assign expired = time_limited && time_left == '0;

    // ------------------------------------------------------------------------
    // Control
    // ------------------------------------------------------------------------
    // A window of at most 2^12 words holds 32768 bits, so no count can wrap.
    // The window and settle settings are latched at START, so a write during
    // a count cannot move its end past the timer.
    always_ff @(posedge clk100 or negedge rst100_n) begin
        if (!rst100_n) begin
            state          <= Idle;
            mode_amplitude <= 1'b0;
            timer          <= '0;
            offset         <= '0;
            dac            <= DacZero;
            busy           <= 1'b0;
            done           <= 1'b0;
            failed         <= 1'b0;
            flags          <= '0;
            window_held    <= 4'd8;
            settle_held    <= SettleMin;
            time_left      <= '0;
            time_limited   <= 1'b0;
            d1_tail        <= 1'b0;
            s_tail         <= 1'b0;
            part_a         <= '0;
            part_b         <= '0;
            part_c         <= '0;
            part_d         <= '0;
            code_last      <= '0;
            position       <= '0;
            above_min      <= '0;
            below_max      <= '0;
            count_a        <= '0;
            count_b        <= '0;
            count_c        <= '0;
            count_d        <= '0;
            code_start     <= '0;
            excursion_min  <= '0;
            excursion_max  <= '0;
            for (int b = 0; b < 7; b++) histogram[b] <= '0;
        end else begin
            failed    <= 1'b0;
            d1_tail   <= d1[7];
            s_tail    <= s[7];
            part_a    <= word_a;
            part_b    <= word_b;
            part_c    <= word_c;
            part_d    <= word_d;
            code_last <= cdr_code;

            if (busy && time_left != '0)
                time_left <= time_left - 20'd1;

            // A start outside SCAN is answered at once with DONE and its flag,
            // so a host that polls for DONE is not left waiting. Leaving SCAN
            // clears DONE, unless DONE reports a time-out or a refused start.
            if (!in_scan) begin
                state  <= Idle;
                offset <= '0;
                dac    <= DacZero;
                busy   <= 1'b0;
                if (start) begin
                    done  <= 1'b1;
                    flags <= 3'b1 << FlagStartOutside;
                end else if (!flags[FlagTimeout] && !flags[FlagStartOutside]) begin
                    done <= 1'b0;
                end
            end else if (busy && expired) begin
                state  <= Idle;
                offset <= '0;
                dac    <= DacZero;
                busy   <= 1'b0;
                done   <= 1'b1;
                failed <= 1'b1;
                flags[FlagTimeout] <= 1'b1;
            end else begin
                case (state)
                    Idle: if (start) begin
                        state        <= Wait;
                        busy         <= 1'b1;
                        done         <= 1'b0;
                        window_held  <= window_log2;
                        settle_held  <= settle < SettleMin ? SettleMin : settle;
                        flags        <= '0;
                        flags[FlagSettleFloor] <= settle < SettleMin;
                        time_left    <= {timeout, 4'd0};
                        time_limited <= timeout != '0;
                    end

                    Wait: if (ready) begin
                        state          <= Settle;
                        timer          <= '0;
                        mode_amplitude <= amplitude;
                        offset         <= amplitude ? 6'd0 : offset_request;
                        dac            <= dac_request;
                    end

                    Settle: begin
                        timer <= timer + 13'd1;
                        if (timer[4:0] == {1'b0, settle_held} + Pipeline) begin
                            state         <= Count;
                            timer         <= '0;
                            count_a       <= '0;
                            count_b       <= '0;
                            count_c       <= '0;
                            count_d       <= '0;
                            code_start    <= cdr_code;
                            position      <= '0;
                            above_min     <= '0;
                            below_max     <= '0;
                            excursion_min <= '0;
                            excursion_max <= '0;
                            for (int b = 0; b < 7; b++) histogram[b] <= '0;
                        end
                    end

                    Count: begin
                        timer    <= timer + 13'd1;
                        count_a  <= count_a + {12'd0, add_a};
                        count_b  <= count_b + {12'd0, add_b};
                        count_c  <= count_c + {12'd0, add_c};
                        count_d  <= count_d + {12'd0, add_d};
                        position <= position_next;
                        for (int b = 0; b < 7; b++)
                            if (bin[b]) histogram[b] <= histogram[b] + 13'd1;

                        if (new_min) begin
                            excursion_min <= position_next;
                            above_min     <= '0;
                        end else begin
                            above_min <= above_min + {{10{code_step[5]}}, code_step};
                        end

                        if (new_max) begin
                            excursion_max <= position_next;
                            below_max     <= '0;
                        end else begin
                            below_max <= below_max - {{10{code_step[5]}}, code_step};
                        end

                        if (timer == window_last) begin
                            state <= Idle;
                            busy  <= 1'b0;
                            done  <= 1'b1;
                        end
                    end
                endcase
            end
        end
    end

    // ------------------------------------------------------------------------
    // Scan hold register select
    // ------------------------------------------------------------------------
    always_ff @(posedge clk100 or negedge rst100_n) begin
        if (!rst100_n)            sel <= 3'b000;
        else if (offset <= 6'd12) sel <= 3'b000;
        else if (offset <= 6'd43) sel <= 3'b100;
        else                      sel <= 3'b001;
    end

endmodule
