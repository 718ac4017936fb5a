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

    logic        clk100_phase;
    logic        rst200_n;
    logic        rst100_n;

    logic [7:0]  pair_d0, pair_d1, pair_e0, pair_e1, pair_s;
    logic [3:0]  pair_early_old, pair_late_old, pair_early_new, pair_late_new;
    logic [4:0]  pair_net_old, pair_net_new;
    logic [4:0]  early_word, late_word;
    logic [7:0]  stream [5];

    logic        restart, scan_request, skip_cal, loop_hold, prbs31, prbs_clear;
    logic [15:0] cal_timeout, lock_timeout, scan_timeout;
    logic [3:0]  cal_window, cal_settle, lock_window, lock_shift;
    logic        code_load, trim_write;
    logic [2:0]  trim_slicer;
    logic        scan_start, scan_amplitude;
    logic [3:0]  scan_window, scan_settle;
    logic [5:0]  scan_offset_request;
    logic [6:0]  scan_dac_request;

    logic        cal_start, cal_abort, cal_busy, cal_failed;
    logic [2:0]  cal_fail_slicer;
    logic        trim_negative [5];
    logic [5:0]  trim_magnitude [5];
    logic [6:0]  trim [5];
    logic [15:0] count_below [5], count_at [5], count_above [5];

    logic        loop_enable, loop_clear, scan_ready;
    logic [2:0]  fail_cause, fail_slicer;
    logic [13:0] frequency;
    logic [15:0] lock_early, lock_late;
    logic        lock_noise;

    logic        prbs_synced;
    logic [31:0] prbs_errors, prbs_bits;

    logic [5:0]  scan_offset;
    logic [6:0]  scan_dac;
    logic        scan_busy, scan_done, scan_failed;
    logic [2:0]  scan_flags;
    logic [12:0] scan_histogram [7];
    logic [15:0] scan_count [4];
    logic [5:0]  scan_code_start;
    logic [15:0] scan_excursion_min, scan_excursion_max;

    // ------------------------------------------------------------------------
    // Clocks, capture and gearbox
    // ------------------------------------------------------------------------
    sescan_clocks clocks (
        .clk200       (clk200),
        .rst_n        (rst_n),
        .clk100       (clk100),
        .clk100_phase (clk100_phase),
        .rst200_n     (rst200_n),
        .rst100_n     (rst100_n)
    );

    sescan_gearbox gearbox (
        .clk200         (clk200),
        .rst200_n       (rst200_n),
        .clk100_phase   (clk100_phase),
        .word           (word),
        .pair_d0        (pair_d0),
        .pair_d1        (pair_d1),
        .pair_e0        (pair_e0),
        .pair_e1        (pair_e1),
        .pair_s         (pair_s),
        .pair_early_old (pair_early_old),
        .pair_late_old  (pair_late_old),
        .pair_early_new (pair_early_new),
        .pair_late_new  (pair_late_new),
        .pair_net_old   (pair_net_old),
        .pair_net_new   (pair_net_new)
    );

    // data_word[0] is the oldest bit, d0 on even bits and d1 on odd bits
    always_ff @(posedge clk100 or negedge rst100_n) begin
        if (!rst100_n) begin
            data_word  <= '0;
            data_valid <= 1'b0;
            early_word <= '0;
            late_word  <= '0;
            for (int k = 0; k < 5; k++) stream[k] <= '0;
        end else begin
            for (int j = 0; j < 8; j++) data_word[2 * j +: 2] <= {pair_d1[j], pair_d0[j]};
            data_valid <= 1'b1;
            early_word <= {1'b0, pair_early_old} + {1'b0, pair_early_new};
            late_word  <= {1'b0, pair_late_old} + {1'b0, pair_late_new};
            stream[0]  <= pair_d0;
            stream[1]  <= pair_d1;
            stream[2]  <= pair_e0;
            stream[3]  <= pair_e1;
            stream[4]  <= pair_s;
        end
    end

    // ------------------------------------------------------------------------
    // CDR loop
    // ------------------------------------------------------------------------
    // The frequency is held at zero while the last lock window failed the
    // edge test. On noise the slicers' residual offsets bias the votes and
    // wind it up to its limit of 4 codes a word, from which the loop never
    // pulls in once the signal returns.
    sescan_cdr_filter cdr_filter (
        .clk100        (clk100),
        .rst100_n      (rst100_n),
        .enable        (loop_enable && !loop_hold),
        .clear         (loop_clear || lock_noise),
        .load          (code_load),
        .load_code     (reg_wdata[5:0]),
        .net_old       (pair_net_old),
        .net_new       (pair_net_new),
        .early_word    (early_word),
        .late_word     (late_word),
        .scan_offset   (scan_offset),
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

    sescan_lock_detect lock_detect (
        .clk100        (clk100),
        .rst100_n      (rst100_n),
        .enable        (loop_enable && !loop_hold && !loop_clear),
        .window_log2   (lock_window),
        .balance_shift (lock_shift),
        .early         (early_word),
        .late          (late_word),
        .d0            (stream[0]),
        .d1            (stream[1]),
        .e0            (stream[2]),
        .e1            (stream[3]),
        .locked        (locked),
        .noise         (lock_noise),
        .window_early  (lock_early),
        .window_late   (lock_late)
    );

    // ------------------------------------------------------------------------
    // Offset calibration and trim lines
    // ------------------------------------------------------------------------
    sescan_calibration calibration (
        .clk100         (clk100),
        .rst100_n       (rst100_n),
        .start          (cal_start),
        .abort          (cal_abort),
        .window_log2    (cal_window),
        .settle         (cal_settle),
        .stream         (stream),
        .host_write     (trim_write),
        .host_slicer    (trim_slicer),
        .host_trim      (reg_wdata[6:0]),
        .busy           (cal_busy),
        .failed         (cal_failed),
        .fail_slicer    (cal_fail_slicer),
        .trim_negative  (trim_negative),
        .trim_magnitude (trim_magnitude),
        .count_below    (count_below),
        .count_at       (count_at),
        .count_above    (count_above)
    );

    for (genvar k = 0; k < 5; k++) begin : trim_lines
        logic [6:0] tp_n, tn_n;

        assign trim[k] = {trim_negative[k], trim_magnitude[k]};

        sescan_trim_decode decode (
            .negative  (trim_negative[k]),
            .magnitude (trim_magnitude[k]),
            .tp_n      (tp_n),
            .tn_n      (tn_n)
        );

        always_ff @(posedge clk100 or negedge rst100_n) begin
            if (!rst100_n) begin
                trim_tp_n[7 * k +: 7] <= 7'h7f;
                trim_tn_n[7 * k +: 7] <= 7'h7f;
            end else begin
                trim_tp_n[7 * k +: 7] <= tp_n;
                trim_tn_n[7 * k +: 7] <= tn_n;
            end
        end
    end

    // ------------------------------------------------------------------------
    // Sequencer
    // ------------------------------------------------------------------------
    sescan_sequencer sequencer (
        .clk100          (clk100),
        .rst100_n        (rst100_n),
        .restart         (restart),
        .skip_cal        (skip_cal),
        .scan_request    (scan_request),
        .cal_timeout     (cal_timeout),
        .lock_timeout    (lock_timeout),
        .cal_busy        (cal_busy),
        .cal_failed      (cal_failed),
        .cal_fail_slicer (cal_fail_slicer),
        .locked          (locked),
        .scan_failed     (scan_failed),
        .phase           (phase),
        .cal_start       (cal_start),
        .cal_abort       (cal_abort),
        .loop_enable     (loop_enable),
        .loop_clear      (loop_clear),
        .ctle_en         (ctle_en),
        .scan_en         (scan_en),
        .scan_ready      (scan_ready),
        .fail_cause      (fail_cause),
        .fail_slicer     (fail_slicer)
    );

    assign cal_fail = fail_cause == 3'd2;

    // ------------------------------------------------------------------------
    // PRBS checker
    // ------------------------------------------------------------------------
    sescan_prbs_checker prbs_checker (
        .clk100   (clk100),
        .rst100_n (rst100_n),
        .prbs31   (prbs31),
        .clear    (prbs_clear),
        .valid    (data_valid),
        .data     (data_word),
        .synced   (prbs_synced),
        .errors   (prbs_errors),
        .bits     (prbs_bits)
    );

    // ------------------------------------------------------------------------
    // Scan
    // ------------------------------------------------------------------------
    sescan_scan scan (
        .clk100         (clk100),
        .rst100_n       (rst100_n),
        .in_scan        (phase == 3'd3),
        .ready          (scan_ready),
        .start          (scan_start),
        .amplitude      (scan_amplitude),
        .offset_request (scan_offset_request),
        .dac_request    (scan_dac_request),
        .window_log2    (scan_window),
        .settle         (scan_settle),
        .timeout        (scan_timeout),
        .d0             (stream[0]),
        .d1             (stream[1]),
        .s              (stream[4]),
        .cdr_code       (cdr_code),
        .offset         (scan_offset),
        .dac            (scan_dac),
        .sel            (scan_sel),
        .busy           (scan_busy),
        .done           (scan_done),
        .failed         (scan_failed),
        .flags          (scan_flags),
        .count_a        (scan_count[0]),
        .count_b        (scan_count[1]),
        .count_c        (scan_count[2]),
        .count_d        (scan_count[3]),
        .code_start     (scan_code_start),
        .excursion_min  (scan_excursion_min),
        .excursion_max  (scan_excursion_max),
        .histogram      (scan_histogram)
    );

    assign dac_code = scan_dac;

    // ------------------------------------------------------------------------
    // Registers
    // ------------------------------------------------------------------------
    sescan_registers registers (
        .clk100             (clk100),
        .rst100_n           (rst100_n),
        .reg_addr           (reg_addr),
        .reg_wdata          (reg_wdata),
        .reg_we             (reg_we),
        .reg_re             (reg_re),
        .reg_rdata          (reg_rdata),
        .restart            (restart),
        .scan_request       (scan_request),
        .skip_cal           (skip_cal),
        .loop_hold          (loop_hold),
        .prbs31             (prbs31),
        .prbs_clear         (prbs_clear),
        .cal_timeout        (cal_timeout),
        .lock_timeout       (lock_timeout),
        .scan_timeout       (scan_timeout),
        .cal_window         (cal_window),
        .cal_settle         (cal_settle),
        .lock_window        (lock_window),
        .lock_shift         (lock_shift),
        .code_load          (code_load),
        .trim_write         (trim_write),
        .trim_slicer        (trim_slicer),
        .scan_start         (scan_start),
        .scan_amplitude     (scan_amplitude),
        .scan_window        (scan_window),
        .scan_settle        (scan_settle),
        .scan_offset        (scan_offset_request),
        .scan_dac           (scan_dac_request),
        .phase              (phase),
        .locked             (locked),
        .lock_noise         (lock_noise),
        .cal_failed         (cal_fail),
        .fail_cause         (fail_cause),
        .fail_slicer        (fail_slicer),
        .prbs_synced        (prbs_synced),
        .scan_busy          (scan_busy),
        .scan_done          (scan_done),
        .cdr_code           (cdr_code),
        .scan_code          (scan_code),
        .frequency          (frequency),
        .lock_early         (lock_early),
        .lock_late          (lock_late),
        .trim               (trim),
        .count_below        (count_below),
        .count_at           (count_at),
        .count_above        (count_above),
        .prbs_errors        (prbs_errors),
        .prbs_bits          (prbs_bits),
        .scan_count         (scan_count),
        .scan_code_start    (scan_code_start),
        .scan_excursion_min (scan_excursion_min),
        .scan_excursion_max (scan_excursion_max),
        .scan_flags         (scan_flags),
        .scan_histogram     (scan_histogram)
    );

endmodule
