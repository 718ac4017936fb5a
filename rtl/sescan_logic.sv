// ============================================================================
// sescan_logic.sv                Lane logic top level
// ============================================================================
module sescan_logic (
    input  logic        clk200,
    input  logic        rst_n,
    input  logic [19:0] word,
    input  logic [5:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_we,
    input  logic        reg_re,
    output logic        clk100,
    output logic [15:0] data_word,
    output logic        data_valid,
    output logic [15:0] reg_rdata,
    output logic [15:0] pi_cdr_w,
    output logic        pi_cdr_sgn_i,
    output logic        pi_cdr_sgn_q,
    output logic [15:0] pi_scan_w,
    output logic        pi_scan_sgn_i,
    output logic        pi_scan_sgn_q,
    output logic [34:0] trim_tp_n,
    output logic [34:0] trim_tn_n,
    output logic [6:0]  dac_code,
    output logic        ctle_en,
    output logic        scan_en,
    output logic [2:0]  scan_sel,
    output logic [2:0]  phase,
    output logic        cal_fail,
    output logic        locked,
    output logic [5:0]  cdr_code,
    output logic [5:0]  scan_code
);

    logic        rst200_n;
    logic        rst100_n;
    logic [7:0]  pair_d0, pair_d1, pair_e0, pair_e1, pair_s;
    logic [4:0]  pair_early, pair_late;
    logic [13:0] frequency;

    sescan_clocks clocks (
        .clk200   (clk200),
        .rst_n    (rst_n),
        .clk100   (clk100),
        .rst200_n (rst200_n),
        .rst100_n (rst100_n)
    );

    sescan_gearbox gearbox (
        .clk200     (clk200),
        .rst200_n   (rst200_n),
        .clk100     (clk100),
        .word       (word),
        .pair_d0    (pair_d0),
        .pair_d1    (pair_d1),
        .pair_e0    (pair_e0),
        .pair_e1    (pair_e1),
        .pair_s     (pair_s),
        .pair_early (pair_early),
        .pair_late  (pair_late)
    );

    sescan_cdr_filter cdr_filter (
        .clk100        (clk100),
        .rst100_n      (rst100_n),
        .enable        (1'b1),
        .clear         (1'b0),
        .load          (1'b0),
        .load_code     (6'd0),
        .early         (pair_early),
        .late          (pair_late),
        .scan_offset   (6'd0),
        .cdr_code      (cdr_code),
        .scan_code     (scan_code),
        .frequency     (frequency),
        .pi_cdr_w      (pi_cdr_w),
        .pi_cdr_sgn_i  (pi_cdr_sgn_i),
        .pi_cdr_sgn_q  (pi_cdr_sgn_q),
        .pi_scan_w     (pi_scan_w),
        .pi_scan_sgn_i (pi_scan_sgn_i),
        .pi_scan_sgn_q (pi_scan_sgn_q)
    );

    always_ff @(posedge clk100 or negedge rst100_n) begin
        if (!rst100_n) begin
            data_word  <= '0;
            data_valid <= 1'b0;
            reg_rdata  <= '0;
        end else begin
            for (int j = 0; j < 8; j++) data_word[2 * j +: 2] <= {pair_d1[j], pair_d0[j]};
            data_valid <= 1'b1;
            reg_rdata  <= reg_re ? {reg_addr, 10'd0} ^ reg_wdata ^ {15'd0, reg_we} ^ {2'd0, frequency}
                                 ^ {8'd0, pair_e0 ^ pair_e1 ^ pair_s} : 16'd0;
        end
    end

    assign trim_tp_n = '1;
    assign trim_tn_n = '1;
    assign dac_code  = 7'd64;
    assign ctle_en   = 1'b1;
    assign scan_en   = 1'b0;
    assign scan_sel  = 3'b000;
    assign phase     = 3'd0;
    assign cal_fail  = 1'b0;
    assign locked    = 1'b0;

endmodule
