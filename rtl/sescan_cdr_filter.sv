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
    input  logic [3:0]  early_old,
    input  logic [3:0]  late_old,
    input  logic [3:0]  early_new,
    input  logic [3:0]  late_new,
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
    localparam int          Fraction     = 10;
    localparam logic [13:0] FrequencyMax = 14'h1fff;
    localparam logic [13:0] FrequencyMin = 14'h2000;

    typedef enum logic [1:0] {Hold, Up, Down} move_t;

    logic [15:0] phase;
    logic [15:0] base;
    logic [15:0] phase_up;
    logic [15:0] phase_down;
    logic [5:0]  code [3];
    logic [5:0]  scan [3];
    logic [15:0] cdr_w [3];
    logic [15:0] scan_w [3];
    logic        cdr_i [3], cdr_q [3];
    logic        scan_i [3], scan_q [3];
    logic [4:0]  early_sum, late_sum;
    move_t       move;
    logic [5:0]  vote;
    logic [14:0] frequency_sum;
    logic        fresh;

    // ------------------------------------------------------------------------
    // Candidates
    // ------------------------------------------------------------------------
    // The next phase is one of three values that depend on registers only:
    // the phase plus the frequency, and that sum plus or minus half a code.
    // They are decoded a whole word clock ahead, so the votes, which arrive
    // from the gearbox half a word clock before the edge, only pick one.
    assign base       = enable ? phase + {{2{frequency[13]}}, frequency} : phase;
    assign phase_up   = {base[15:9] + 7'd1, base[8:0]};
    assign phase_down = {base[15:9] - 7'd1, base[8:0]};

    assign code[Hold] = base[15:Fraction];
    assign code[Up]   = phase_up[15:Fraction];
    assign code[Down] = phase_down[15:Fraction];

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
    assign early_sum = {1'b0, early_old} + {1'b0, early_new};
    assign late_sum  = {1'b0, late_old} + {1'b0, late_new};

    always_comb begin
        move = Hold;
        if (enable && !load && early_sum > late_sum) move = Up;
        if (enable && !load && early_sum < late_sum) move = Down;
    end

    // ------------------------------------------------------------------------
    // Integral path
    // ------------------------------------------------------------------------
    // The frequency adds the net votes of the word before, one word clock
    // behind the proportional path, which keeps the adder off the votes'
    // half-cycle path. At 2^-10 code a word per vote the delay is harmless.
    // The word after a clear or a load is not integrated, because its votes
    // belong to the phase from before.
    assign vote          = {1'b0, early_word} - {1'b0, late_word};
    assign frequency_sum = {frequency[13], frequency} + {{9{vote[5]}}, vote};

    // ------------------------------------------------------------------------
    // Registers
    // ------------------------------------------------------------------------
    // A loaded code reaches the interpolators one word clock after the write.
    always_ff @(posedge clk100 or negedge rst100_n) begin
        if (!rst100_n) begin
            phase         <= '0;
            frequency     <= '0;
            fresh         <= 1'b1;
            cdr_code      <= '0;
            scan_code     <= '0;
            pi_cdr_w      <= '0;
            pi_cdr_sgn_i  <= 1'b0;
            pi_cdr_sgn_q  <= 1'b0;
            pi_scan_w     <= '0;
            pi_scan_sgn_i <= 1'b0;
            pi_scan_sgn_q <= 1'b0;
        end else begin
            case (move)
                Up:      phase <= phase_up;
                Down:    phase <= phase_down;
                default: phase <= base;
            endcase
            if (load) phase <= {load_code, {Fraction{1'b0}}};

            fresh <= clear || load;
            if (clear || load)
                frequency <= '0;
            else if (enable && !fresh && frequency_sum[14] != frequency_sum[13])
                frequency <= frequency_sum[14] ? FrequencyMin : FrequencyMax;
            else if (enable && !fresh)
                frequency <= frequency_sum[13:0];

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
