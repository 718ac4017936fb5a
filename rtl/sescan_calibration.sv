// ============================================================================
// sescan_calibration.sv          Bang-bang offset trim search of five slicers
// ============================================================================
module sescan_calibration (
    input  logic          clk100,
    input  logic          rst100_n,
    input  logic          start,
    input  logic          abort,
    input  logic [3:0]    window_log2,
    input  logic [3:0]    settle,
    input  logic [7:0]    stream [5],
    input  logic          host_write,
    input  logic [2:0]    host_slicer,
    input  logic [6:0]    host_trim,
    output logic          busy,
    output logic          failed,
    output logic [2:0]    fail_slicer,
    output logic          trim_negative [5],
    output logic [5:0]    trim_magnitude [5],
    output logic [15:0]   count_below [5],
    output logic [15:0]   count_at [5],
    output logic [15:0]   count_above [5]
);

    // A code change reaches the counters about four words later through the
    // trim register, the lane and the gearbox, so every wait adds five words.
    localparam logic [4:0] Pipeline = 5'd5;

    typedef enum logic [1:0] {Idle, Settle, Count, Update} state_t;
    typedef enum logic [1:0] {Search, Below, At, Above} stage_t;

    state_t      state;
    stage_t      stage;
    logic [12:0] timer;
    logic [12:0] window_words;
    logic [12:0] window_last;
    logic [15:0] half;
    logic [15:0] below_mask;

    logic signed [6:0] code [5];
    logic signed [6:0] chosen [5];
    logic        up [5];
    logic        started [5];
    logic        found [5];
    logic        stuck [5];
    logic [15:0] count [5];
    logic [15:0] previous [5];

    // ------------------------------------------------------------------------
    // Window
    // ------------------------------------------------------------------------
    sescan_window window (
        .clk100   (clk100),
        .rst100_n (rst100_n),
        .log2     (window_log2),
        .words    (window_words),
        .last     (window_last)
    );

    assign half       = {1'b0, window_words, 2'b00};
    assign below_mask = {1'b0, window_last, 2'b11};

    // ------------------------------------------------------------------------
    // Helpers
    // ------------------------------------------------------------------------
    function automatic logic signed [6:0] clamp(input logic signed [7:0] value);
        if (value > 8'sd63)  return 7'sd63;
        if (value < -8'sd63) return -7'sd63;
        return value[6:0];
    endfunction

    function automatic logic [3:0] ones(input logic [7:0] bits);
        logic [1:0] pairs [4];
        logic [2:0] quads [2];
        for (int p = 0; p < 4; p++) pairs[p] = {1'b0, bits[2 * p]} + {1'b0, bits[2 * p + 1]};
        for (int q = 0; q < 2; q++) quads[q] = {1'b0, pairs[2 * q]} + {1'b0, pairs[2 * q + 1]};
        return {1'b0, quads[0]} + {1'b0, quads[1]};
    endfunction

    // ------------------------------------------------------------------------
    // Judgement of one search window
    // ------------------------------------------------------------------------
    // A slicer is resolved when its count reaches one half or crosses it
    // against the direction of its steps. The code nearer one half of the
    // last two is kept. It has ended when it reaches +-63 without crossing.
    // One half is a power of two, so the count is compared with it by bit
    // tests. The sum of the two counts against a whole window is compared as
    // the count against the window less the previous count, which is
    // registered, so one carry chain is left ahead of the code.
    logic [4:0]         resolved;
    logic [4:0]         ended;
    logic [4:0]         rise;
    logic signed [6:0]  pick [5];
    logic signed [17:0] target [5];

    always_comb begin
        for (int k = 0; k < 5; k++) begin
            logic below_half;
            logic at_half;
            logic above_half;
            logic crossed;
            logic nearer;
            below_half  = (count[k] & ~below_mask) == '0;
            at_half     = count[k] == half;
            above_half  = !below_half && !at_half;
            crossed     = started[k] && (up[k] ? !above_half : !below_half);
            rise[k]     = started[k] ? up[k] : above_half;
            resolved[k] = found[k] || crossed || (!started[k] && at_half);
            ended[k]    = stuck[k] || (!resolved[k] && code[k] == (rise[k] ? 7'sd63 : -7'sd63));

            // The two counts lie either side of one half, so their sum against
            // a whole window says which of them is nearer.
            nearer = up[k] ? $signed({2'b00, count[k]}) < target[k]
                           : $signed({2'b00, count[k]}) > target[k];
            if (found[k])
                pick[k] = chosen[k];
            else if (crossed && nearer)
                pick[k] = code[k] + (up[k] ? -7'sd1 : 7'sd1);
            else
                pick[k] = code[k];
        end
    end

    always_ff @(posedge clk100 or negedge rst100_n) begin
        if (!rst100_n) begin
            for (int k = 0; k < 5; k++) target[k] <= '0;
        end else begin
            for (int k = 0; k < 5; k++)
                target[k] <= $signed({1'b0, half, 1'b0}) - $signed({2'b00, previous[k]});
        end
    end

    // ------------------------------------------------------------------------
    // Search and final counts
    // ------------------------------------------------------------------------
    always_ff @(posedge clk100 or negedge rst100_n) begin
        if (!rst100_n) begin
            state       <= Idle;
            stage       <= Search;
            timer       <= '0;
            busy        <= 1'b0;
            failed      <= 1'b0;
            fail_slicer <= '0;
            for (int k = 0; k < 5; k++) begin
                code[k]        <= '0;
                chosen[k]      <= '0;
                up[k]          <= 1'b0;
                started[k]     <= 1'b0;
                found[k]       <= 1'b0;
                stuck[k]       <= 1'b0;
                count[k]       <= '0;
                previous[k]    <= '0;
                count_below[k] <= '0;
                count_at[k]    <= '0;
                count_above[k] <= '0;
            end
        end else if (abort && state != Idle) begin
            state <= Idle;
            stage <= Search;
            busy  <= 1'b0;
        end else begin
            case (state)
                Idle: begin
                    if (host_write && host_slicer < 3'd5)
                        code[host_slicer] <= host_trim[6] ? -$signed({1'b0, host_trim[5:0]})
                                                          : $signed({1'b0, host_trim[5:0]});
                    if (start) begin
                        state       <= Settle;
                        stage       <= Search;
                        timer       <= '0;
                        busy        <= 1'b1;
                        failed      <= 1'b0;
                        fail_slicer <= '0;
                        for (int k = 0; k < 5; k++) begin
                            code[k]    <= '0;
                            started[k] <= 1'b0;
                            found[k]   <= 1'b0;
                            stuck[k]   <= 1'b0;
                        end
                    end
                end

                Settle: begin
                    timer <= timer + 13'd1;
                    if (timer[4:0] == {1'b0, settle} + Pipeline) begin
                        state <= Count;
                        timer <= '0;
                        for (int k = 0; k < 5; k++) count[k] <= '0;
                    end
                end

                Count: begin
                    timer <= timer + 13'd1;
                    for (int k = 0; k < 5; k++) count[k] <= count[k] + {12'd0, ones(stream[k])};
                    if (timer == window_last) state <= Update;
                end

                Update: begin
                    state <= Settle;
                    timer <= '0;

                    case (stage)
                        Search: begin
                            for (int k = 0; k < 5; k++) begin
                                found[k]  <= resolved[k];
                                stuck[k]  <= ended[k];
                                chosen[k] <= pick[k];
                                if (!resolved[k] && !ended[k]) begin
                                    up[k]       <= rise[k];
                                    started[k]  <= 1'b1;
                                    previous[k] <= count[k];
                                    code[k]     <= code[k] + (rise[k] ? 7'sd1 : -7'sd1);
                                end
                            end

                            if (&(resolved | ended)) begin
                                if (|ended) begin
                                    state  <= Idle;
                                    busy   <= 1'b0;
                                    failed <= 1'b1;
                                    for (int k = 4; k >= 0; k--)
                                        if (ended[k]) fail_slicer <= 3'(k);
                                    for (int k = 0; k < 5; k++)
                                        if (resolved[k]) code[k] <= pick[k];
                                end else begin
                                    stage <= Below;
                                end
                            end
                        end

                        Below: begin
                            for (int k = 0; k < 5; k++) count_below[k] <= count[k];
                            stage <= At;
                        end

                        At: begin
                            for (int k = 0; k < 5; k++) count_at[k] <= count[k];
                            stage <= Above;
                        end

                        Above: begin
                            for (int k = 0; k < 5; k++) begin
                                count_above[k] <= count[k];
                                code[k]        <= chosen[k];
                            end
                            stage <= Search;
                            state <= Idle;
                            busy  <= 1'b0;
                        end
                    endcase
                end
            endcase
        end
    end

    // ------------------------------------------------------------------------
    // Trim codes
    // ------------------------------------------------------------------------
    // The final stages set the code from the chosen one, so Below, At and
    // Above count at chosen - 1, chosen and chosen + 1 (clamped to +-63).
    // The sign and magnitude are registered, because the clamp and negation
    // ahead of the register read mux fill the word clock at the slow corner.
    always_ff @(posedge clk100 or negedge rst100_n) begin
        if (!rst100_n) begin
            for (int k = 0; k < 5; k++) begin
                trim_negative[k]  <= 1'b0;
                trim_magnitude[k] <= '0;
            end
        end else begin
            for (int k = 0; k < 5; k++) begin
                logic signed [6:0] applied;
                case (stage)
                    Below:   applied = clamp({chosen[k][6], chosen[k]} - 8'sd1);
                    At:      applied = chosen[k];
                    Above:   applied = clamp({chosen[k][6], chosen[k]} + 8'sd1);
                    default: applied = code[k];
                endcase
                trim_negative[k]  <= applied < 0;
                trim_magnitude[k] <= applied < 0 ? 6'(-applied) : 6'(applied);
            end
        end
    end

endmodule
