// ============================================================================
// sescan_cdr_filter.sv           Second-order CDR loop filter and PI codes
// ============================================================================
module sescan_cdr_filter (
    input  logic        clk100,
    input  logic        rst100_n,
    input  logic        enable,
    input  logic        clear,
    input  logic        load,
    input  logic [5:0]  load_code,
    input  logic [4:0]  net_old,
    input  logic [4:0]  net_new,
    input  logic [4:0]  early_word,
    input  logic [4:0]  late_word,
    input  logic [5:0]  scan_offset,
    output logic [5:0]  cdr_code,
    output logic [5:0]  scan_code,
    output logic [13:0] frequency,
    output logic [15:0] pi_cdr_w,
    output logic        pi_cdr_sgn_i,
    output logic        pi_cdr_sgn_q,
    output logic [15:0] pi_scan_w,
    output logic        pi_scan_sgn_i,
    output logic        pi_scan_sgn_q
);

    // phase in codes with 10 fractional bits, wrapping at 64 codes
    localparam int          Fraction = 10;
    localparam logic [15:0] HalfCode = 16'd512;

    typedef enum logic [1:0] {Hold, Up, Down} move_t;

    logic [15:0] accumulator;
    logic [15:0] frequency_up;
    logic [15:0] frequency_down;
    (* keep *) logic [15:0] sum [3];
    logic        limited;
    // Kept as nets, so that synthesis cannot move the late select of the
    // votes back into the candidates' adders and decoders.
    (* keep *) logic [5:0]  code [3];
    (* keep *) logic [5:0]  scan [3];
    (* keep *) logic [15:0] cdr_w [3];
    (* keep *) logic [15:0] scan_w [3];
    (* keep *) logic        cdr_i [3], cdr_q [3];
    (* keep *) logic        scan_i [3], scan_q [3];
    move_t       move;
    logic [5:0]  vote;
    logic [5:0]  net;
    logic        fresh;

    // ------------------------------------------------------------------------
    // Candidates
    // ------------------------------------------------------------------------
    // The accumulator holds the next phase before its proportional step, so
    // the three possible codes (no step, half a code up or down) depend on
    // registers only and are decoded a whole word clock ahead. The votes,
    // which arrive from the gearbox half a word clock before the edge, only
    // pick one of them.
    assign code[Hold] = accumulator[15:Fraction];
    assign code[Up]   = accumulator[15:Fraction] + {5'd0, accumulator[Fraction - 1]};
    assign code[Down] = accumulator[15:Fraction] - {5'd0, !accumulator[Fraction - 1]};

    for (genvar m = 0; m < 3; m++) begin : candidates
        assign scan[m] = code[m] + scan_offset;

        sescan_pi_decode cdr_decode (
            .code   (code[m]),
            .weight (cdr_w[m]),
            .sign_i (cdr_i[m]),
            .sign_q (cdr_q[m])
        );

        sescan_pi_decode scan_decode (
            .code   (scan[m]),
            .weight (scan_w[m]),
            .sign_i (scan_i[m]),
            .sign_q (scan_q[m])
        );
    end

    // ------------------------------------------------------------------------
    // Proportional step
    // ------------------------------------------------------------------------
    // half a code towards the majority of the word's votes, none on a tie
    assign net = {net_old[4], net_old} + {net_new[4], net_new};

    always_comb begin
        move = Hold;
        if (enable && !load && !net[5] && net != 6'd0) move = Up;
        if (enable && !load && net[5])                 move = Down;
    end

    // ------------------------------------------------------------------------
    // Integral path
    // ------------------------------------------------------------------------
    // The frequency integrates the votes of the word before, and the
    // accumulator adds the frequency of the word before, so neither adder sits
    // on the votes' half-cycle path. The word after a clear or a load is not
    // integrated, because its votes belong to the earlier phase.
    //
    // The frequency is also kept with half a code added and taken off, so each
    // candidate is one adder deep. It stops at 4 codes a word, judged from its
    // top bits so that no carry chain selects a limit.
    assign vote    = {1'b0, early_word} - {1'b0, late_word};
    assign limited = (frequency[13:12] == 2'b01 && !vote[5]) || (frequency[13:12] == 2'b10 && vote[5]);

    assign sum[Hold] = accumulator + {{2{frequency[13]}}, frequency};
    assign sum[Up]   = accumulator + frequency_up;
    assign sum[Down] = accumulator + frequency_down;

    // ------------------------------------------------------------------------
    // Registers
    // ------------------------------------------------------------------------
    // A loaded code reaches the interpolators one word clock after the write.
    always_ff @(posedge clk100 or negedge rst100_n) begin
        if (!rst100_n) begin
            accumulator    <= '0;
            frequency      <= '0;
            frequency_up   <= HalfCode;
            frequency_down <= -HalfCode;
            fresh          <= 1'b1;
            cdr_code       <= '0;
            scan_code      <= '0;
            pi_cdr_w       <= '0;
            pi_cdr_sgn_i   <= 1'b0;
            pi_cdr_sgn_q   <= 1'b0;
            pi_scan_w      <= '0;
            pi_scan_sgn_i  <= 1'b0;
            pi_scan_sgn_q  <= 1'b0;
        end else begin
            if (load)
                accumulator <= {load_code, {Fraction{1'b0}}};
            else if (enable)
                accumulator <= sum[move];

            fresh <= clear || load;
            if (clear || load) begin
                frequency      <= '0;
                frequency_up   <= HalfCode;
                frequency_down <= -HalfCode;
            end else if (enable && !fresh && !limited) begin
                frequency      <= frequency + {{8{vote[5]}}, vote};
                frequency_up   <= frequency_up + {{10{vote[5]}}, vote};
                frequency_down <= frequency_down + {{10{vote[5]}}, vote};
            end

            cdr_code      <= code[move];
            scan_code     <= scan[move];
            pi_cdr_w      <= cdr_w[move];
            pi_cdr_sgn_i  <= cdr_i[move];
            pi_cdr_sgn_q  <= cdr_q[move];
            pi_scan_w     <= scan_w[move];
            pi_scan_sgn_i <= scan_i[move];
            pi_scan_sgn_q <= scan_q[move];
        end
    end

endmodule
