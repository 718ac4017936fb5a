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
    input  logic [7:0]  d0,
    input  logic [7:0]  d1,
    input  logic [7:0]  s,
    input  logic [5:0]  cdr_code,
    output logic [5:0]  offset,
    output logic [6:0]  dac,
    output logic [2:0]  sel,
    output logic        busy,
    output logic        done,
    output logic [15:0] count_a,
    output logic [15:0] count_b,
    output logic [15:0] count_c,
    output logic [15:0] count_d,
    output logic [5:0]  code_start,
    output logic [15:0] excursion_min,
    output logic [15:0] excursion_max
);

    localparam logic [4:0] Pipeline = 5'd4;
    localparam logic [6:0] DacZero  = 7'd64;

    typedef enum logic [1:0] {Idle, Wait, Settle, Count} state_t;

    state_t      state;
    logic        mode_amplitude;
    logic [12:0] timer;
    logic [12:0] window_words;
    logic [7:0]  d0_last, d1_last, s_last;
    logic [5:0]  code_last;
    logic [5:0]  code_step;
    logic [15:0] position;
    logic [15:0] position_next;
    logic [3:0]  add_a, add_b, add_c, add_d;

    always_comb begin
        logic [3:0] log2;
        log2         = window_log2 > 4'd12 ? 4'd12 : window_log2;
        window_words = 13'd1 << log2;
    end

    // ------------------------------------------------------------------------
    // Per-word counts
    // ------------------------------------------------------------------------
    // Counts run one word late, so the bit after the last d1 of a word (the
    // next word's first d0) is at hand. An offset below 32 lies between d0[j]
    // and d1[j], and from 32 between d1[j] and d0[j + 1].
    always_comb begin
        logic [8:0] d0_run;
        logic       earlier, later;

        d0_run  = {d0[0], d0_last};
        earlier = 1'b0;
        later   = 1'b0;
        add_a   = '0;
        add_b   = '0;
        add_c   = '0;
        add_d   = '0;

        for (int j = 0; j < 8; j++) begin
            if (mode_amplitude) begin
                // a ones, b ones read as zero, c zeros, d zeros read as one
                add_a = add_a + {3'd0, d0_last[j]};
                add_b = add_b + {3'd0, d0_last[j] & ~s_last[j]};
                add_c = add_c + {3'd0, ~d0_last[j]};
                add_d = add_d + {3'd0, ~d0_last[j] & s_last[j]};
            end else begin
                earlier = offset[5] ? d1_last[j] : d0_last[j];
                later   = offset[5] ? d0_run[j + 1] : d1_last[j];
                if (earlier != later) begin
                    add_a = add_a + 4'd1;
                    if (s_last[j] == later) add_b = add_b + 4'd1;
                end
            end
        end
    end

    // ------------------------------------------------------------------------
    // Code excursion
    // ------------------------------------------------------------------------
    // The CDR code moves at most a few codes a word, so each step taken as a
    // signed 6-bit difference unwraps it.
    assign code_step     = cdr_code - code_last;
    assign position_next = position + {{10{code_step[5]}}, code_step};

    // ------------------------------------------------------------------------
    // Control
    // ------------------------------------------------------------------------
    function automatic logic [15:0] saturated(input logic [15:0] count, input logic [3:0] add);
        logic [16:0] sum;
        sum = {1'b0, count} + {13'd0, add};
        return sum[16] ? 16'hffff : sum[15:0];
    endfunction

    always_ff @(posedge clk100 or negedge rst100_n) begin
        if (!rst100_n) begin
            state          <= Idle;
            mode_amplitude <= 1'b0;
            timer          <= '0;
            offset         <= '0;
            dac            <= DacZero;
            busy           <= 1'b0;
            done           <= 1'b0;
            d0_last        <= '0;
            d1_last        <= '0;
            s_last         <= '0;
            code_last      <= '0;
            position       <= '0;
            count_a        <= '0;
            count_b        <= '0;
            count_c        <= '0;
            count_d        <= '0;
            code_start     <= '0;
            excursion_min  <= '0;
            excursion_max  <= '0;
        end else begin
            d0_last   <= d0;
            d1_last   <= d1;
            s_last    <= s;
            code_last <= cdr_code;

            if (!in_scan) begin
                state  <= Idle;
                offset <= '0;
                dac    <= DacZero;
                busy   <= 1'b0;
            end else begin
                case (state)
                    Idle: if (start) begin
                        state <= Wait;
                        busy  <= 1'b1;
                        done  <= 1'b0;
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
                        if (timer[4:0] == {1'b0, settle} + Pipeline) begin
                            state         <= Count;
                            timer         <= '0;
                            count_a       <= '0;
                            count_b       <= '0;
                            count_c       <= '0;
                            count_d       <= '0;
                            code_start    <= cdr_code;
                            position      <= '0;
                            excursion_min <= '0;
                            excursion_max <= '0;
                        end
                    end

                    Count: begin
                        timer    <= timer + 13'd1;
                        count_a  <= saturated(count_a, add_a);
                        count_b  <= saturated(count_b, add_b);
                        count_c  <= saturated(count_c, add_c);
                        count_d  <= saturated(count_d, add_d);
                        position <= position_next;
                        if ($signed(position_next) < $signed(excursion_min)) excursion_min <= position_next;
                        if ($signed(position_next) > $signed(excursion_max)) excursion_max <= position_next;
                        if (timer == window_words - 13'd1) begin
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
