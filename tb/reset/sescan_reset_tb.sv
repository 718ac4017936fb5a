// ============================================================================
// sescan_reset_tb.sv             Unknown outputs of the logic after reset
// ============================================================================
`timescale 1ns / 1ps

module sescan_reset_tb;

    localparam int ResetCycles = 8;
    localparam int RunCycles   = 40;

    logic        clk200 = 1'b0;
    logic        rst_n  = 1'b1;
    logic [19:0] word   = 20'h5a3c6;
    logic [5:0]  reg_addr  = '0;
    logic [15:0] reg_wdata = '0;
    logic        reg_we    = 1'b0;
    logic        reg_re    = 1'b0;

    logic        clk100;
    logic [15:0] data_word;
    logic        data_valid;
    logic [15:0] reg_rdata;
    logic [15:0] pi_cdr_w;
    logic        pi_cdr_sgn_i, pi_cdr_sgn_q;
    logic [15:0] pi_scan_w;
    logic        pi_scan_sgn_i, pi_scan_sgn_q;
    logic [34:0] trim_tp_n, trim_tn_n;
    logic [6:0]  dac_code;
    logic        ctle_en, scan_en;
    logic [2:0]  scan_sel;
    logic [2:0]  phase;
    logic        cal_fail, locked;
    logic [5:0]  cdr_code, scan_code;

    sescan_logic dut (.*);

    always #2.5 clk200 = ~clk200;

    // ------------------------------------------------------------------------
    // Outputs under test
    // ------------------------------------------------------------------------
    localparam int Fields = 21;

    string names [Fields] = '{
        "clk100", "data_word", "data_valid", "reg_rdata", "pi_cdr_w", "pi_cdr_sgn_i", "pi_cdr_sgn_q",
        "pi_scan_w", "pi_scan_sgn_i", "pi_scan_sgn_q", "trim_tp_n", "trim_tn_n", "dac_code", "ctle_en",
        "scan_en", "scan_sel", "phase", "cal_fail", "locked", "cdr_code", "scan_code"
    };
    int widths [Fields] = '{1, 16, 1, 16, 16, 1, 1, 16, 1, 1, 35, 35, 7, 1, 1, 3, 3, 1, 1, 6, 6};

    logic [199:0] outputs;
    logic [199:0] unknown = '0;
    int           total_width;

    assign outputs = {clk100, data_word, data_valid, reg_rdata, pi_cdr_w, pi_cdr_sgn_i, pi_cdr_sgn_q,
                      pi_scan_w, pi_scan_sgn_i, pi_scan_sgn_q, trim_tp_n, trim_tn_n, dac_code, ctle_en,
                      scan_en, scan_sel, phase, cal_fail, locked, cdr_code, scan_code};

    task automatic sample();
        for (int b = 0; b < total_width; b++)
            if (outputs[b] === 1'bx || outputs[b] === 1'bz) unknown[b] = 1'b1;
    endtask

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------
    initial begin
        int count;
        int position;

        total_width = 0;
        foreach (widths[f]) total_width += widths[f];
        if (total_width > $bits(outputs)) $fatal(1, "output list is wider than its vector");

        #1 rst_n = 1'b0;
        repeat (ResetCycles) begin
            @(negedge clk200);
            sample();
        end

        rst_n = 1'b1;
        repeat (RunCycles) begin
            @(negedge clk200);
            sample();
        end

        // unknown bits, named from the most significant field down
        count    = 0;
        position = total_width;
        foreach (widths[f]) begin
            position -= widths[f];
            for (int b = 0; b < widths[f]; b++)
                if (unknown[position + b]) begin
                    count++;
                    $display("unknown %s[%0d]", names[f], b);
                end
        end

        $display("reset_unknown_outputs = %0d", count);
        $finish;
    end

endmodule
