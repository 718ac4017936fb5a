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
    input  logic [4:0]  early,
    input  logic [4:0]  late,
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
    localparam logic [15:0] Proportional = 16'd512;
    localparam logic [13:0] FrequencyMax = 14'h1fff;
    localparam logic [13:0] FrequencyMin = 14'h2000;

    logic [15:0] phase;
    logic [15:0] phase_next;
    logic [13:0] frequency_next;
    logic [5:0]  vote;
    logic [14:0] frequency_sum;
    logic [5:0]  cdr_next;
    logic [5:0]  scan_next;
    logic [15:0] cdr_w_next;
    logic [15:0] scan_w_next;
    logic        cdr_i_next, cdr_q_next;
    logic        scan_i_next, scan_q_next;

    // ------------------------------------------------------------------------
    // Proportional and integral paths
    // ------------------------------------------------------------------------
    assign vote          = {1'b0, early} - {1'b0, late};
    assign frequency_sum = {frequency[13], frequency} + {{9{vote[5]}}, vote};

    always_comb begin
        phase_next     = phase;
        frequency_next = frequency;

        if (enable) begin
            phase_next = phase + {{2{frequency[13]}}, frequency};
            if (vote[5])       phase_next = phase_next - Proportional;
            else if (vote != 0) phase_next = phase_next + Proportional;

            if (frequency_sum[14] != frequency_sum[13])
                frequency_next = frequency_sum[14] ? FrequencyMin : FrequencyMax;
            else
                frequency_next = frequency_sum[13:0];
        end

        if (clear || load) frequency_next = '0;
        if (load)          phase_next     = {load_code, {Fraction{1'b0}}};
    end

    always_ff @(posedge clk100 or negedge rst100_n) begin
        if (!rst100_n) begin
            phase     <= '0;
            frequency <= '0;
        end else begin
            phase     <= phase_next;
            frequency <= frequency_next;
        end
    end

    // ------------------------------------------------------------------------
    // Interpolator words
    // ------------------------------------------------------------------------
    // Both pairs are decoded from the next phase and registered at the edge
    // that updates it, so the scan code follows the CDR code in the same word
    // clock and no extra cycle of loop latency is spent on decoding.
    assign cdr_next  = phase_next[15:Fraction];
    assign scan_next = cdr_next + scan_offset;

    sescan_pi_decode cdr_decode (
        .code   (cdr_next),
        .weight (cdr_w_next),
        .sign_i (cdr_i_next),
        .sign_q (cdr_q_next)
    );

    sescan_pi_decode scan_decode (
        .code   (scan_next),
        .weight (scan_w_next),
        .sign_i (scan_i_next),
        .sign_q (scan_q_next)
    );

    always_ff @(posedge clk100 or negedge rst100_n) begin
        if (!rst100_n) begin
            cdr_code      <= '0;
            scan_code     <= '0;
            pi_cdr_w      <= '0;
            pi_cdr_sgn_i  <= 1'b0;
            pi_cdr_sgn_q  <= 1'b0;
            pi_scan_w     <= '0;
            pi_scan_sgn_i <= 1'b0;
            pi_scan_sgn_q <= 1'b0;
        end else begin
            cdr_code      <= cdr_next;
            scan_code     <= scan_next;
            pi_cdr_w      <= cdr_w_next;
            pi_cdr_sgn_i  <= cdr_i_next;
            pi_cdr_sgn_q  <= cdr_q_next;
            pi_scan_w     <= scan_w_next;
            pi_scan_sgn_i <= scan_i_next;
            pi_scan_sgn_q <= scan_q_next;
        end
    end

endmodule
