// ============================================================================
// sescan_sequencer.sv            Bring-up phases and their time-outs
// ============================================================================
module sescan_sequencer (
    input  logic        clk100,
    input  logic        rst100_n,
    input  logic        restart,
    input  logic        skip_cal,
    input  logic        scan_request,
    input  logic [15:0] cal_timeout,
    input  logic [15:0] lock_timeout,
    input  logic        cal_busy,
    input  logic        cal_failed,
    input  logic [2:0]  cal_fail_slicer,
    input  logic        locked,
    input  logic        scan_failed,
    output logic [2:0]  phase,
    output logic        cal_start,
    output logic        cal_abort,
    output logic        loop_enable,
    output logic        loop_clear,
    output logic        ctle_en,
    output logic        scan_en,
    output logic        scan_ready,
    output logic [2:0]  fail_cause,
    output logic [2:0]  fail_slicer
);

    localparam logic [2:0] Idle = 3'd0;
    localparam logic [2:0] Cal  = 3'd1;
    localparam logic [2:0] Lock = 3'd2;
    localparam logic [2:0] Scan = 3'd3;
    localparam logic [2:0] Run  = 3'd4;
    localparam logic [2:0] Fail = 3'd5;

    localparam logic [2:0] CauseNone        = 3'd0;
    localparam logic [2:0] CauseCalTimeout  = 3'd1;
    localparam logic [2:0] CauseCalFail     = 3'd2;
    localparam logic [2:0] CauseLockTimeout = 3'd3;

    // The scan pair's tails load the lane's bias when scan_en rises, so no
    // count starts until 5 words (50 ns) have passed at the slicers, plus the
    // 3 words that a sample spends in the lane and the gearbox.
    localparam logic [3:0] ScanWait = 4'd8;

    logic        pending;
    logic        cal_started;
    logic        scan_barred;
    logic [3:0]  scan_age;
    logic [19:0] elapsed;
    logic [15:0] limit;
    logic        timed_out;

    // ------------------------------------------------------------------------
    // Time-out
    // ------------------------------------------------------------------------
    // Limits are in units of 16 words, and zero turns the time-out off. The
    // scan controller times its own counts, so a host may stay in SCAN.
    always_comb
        case (phase)
            Cal:     limit = cal_timeout;
            Lock:    limit = lock_timeout;
            default: limit = '0;
        endcase

    assign timed_out = limit != 16'd0 && elapsed[19:4] >= limit;

    // ------------------------------------------------------------------------
    // Phases
    // ------------------------------------------------------------------------
    // A restart is held pending after reset, so the lane comes up on its own.
    always_ff @(posedge clk100 or negedge rst100_n) begin
        if (!rst100_n) begin
            phase       <= Idle;
            pending     <= 1'b1;
            cal_started <= 1'b0;
            cal_start   <= 1'b0;
            scan_barred <= 1'b0;
            elapsed     <= '0;
            scan_age    <= '0;
            fail_cause  <= CauseNone;
            fail_slicer <= '0;
        end else begin
            cal_start <= 1'b0;
            elapsed   <= &elapsed ? elapsed : elapsed + 20'd1;
            scan_age  <= !scan_en ? 4'd0 : scan_age == ScanWait ? scan_age : scan_age + 4'd1;

            // A failed count sends the lane back to RUN, where it stays until
            // the host clears SCAN_REQUEST, so the loop keeps tracking.
            if (!scan_request)
                scan_barred <= 1'b0;
            else if (phase == Scan && scan_failed)
                scan_barred <= 1'b1;

            if (restart || pending) begin
                phase       <= skip_cal ? Lock : Cal;
                pending     <= 1'b0;
                cal_started <= 1'b0;
                elapsed     <= '0;
                fail_cause  <= CauseNone;
                fail_slicer <= '0;
            end else begin
                case (phase)
                    Cal: begin
                        if (!cal_started && scan_age == ScanWait) begin
                            cal_start   <= 1'b1;
                            cal_started <= 1'b1;
                        end else if (cal_started && !cal_start && !cal_busy) begin
                            elapsed <= '0;
                            if (cal_failed) begin
                                phase       <= Fail;
                                fail_cause  <= CauseCalFail;
                                fail_slicer <= cal_fail_slicer;
                            end else begin
                                phase <= Lock;
                            end
                        end
                        if (timed_out) begin
                            phase      <= Fail;
                            fail_cause <= CauseCalTimeout;
                        end
                    end

                    // The lock detector restarts with the phase, so its flag
                    // is trusted from the fourth word on.
                    Lock: begin
                        if (locked && elapsed >= 20'd4) begin
                            phase   <= Run;
                            elapsed <= '0;
                        end else if (timed_out) begin
                            phase      <= Fail;
                            fail_cause <= CauseLockTimeout;
                        end
                    end

                    Scan: begin
                        if (!scan_request || scan_failed) begin
                            phase   <= Run;
                            elapsed <= '0;
                        end
                    end

                    Run: begin
                        if (scan_request && !scan_barred) begin
                            phase   <= Scan;
                            elapsed <= '0;
                        end
                    end

                    default: ;
                endcase
            end
        end
    end

    // ------------------------------------------------------------------------
    // Lane controls
    // ------------------------------------------------------------------------
    // The scan slicer needs its clock to be trimmed, so scan_en is high in
    // calibration as well as in a scan.
    always_ff @(posedge clk100 or negedge rst100_n) begin
        if (!rst100_n) begin
            loop_enable <= 1'b0;
            loop_clear  <= 1'b1;
            ctle_en     <= 1'b1;
            scan_en     <= 1'b0;
        end else begin
            loop_enable <= phase == Lock || phase == Scan || phase == Run;
            loop_clear  <= phase == Idle || phase == Cal || restart;
            ctle_en     <= phase != Cal;
            scan_en     <= phase == Cal || phase == Scan;
        end
    end

    assign scan_ready = phase == Scan && scan_age == ScanWait;
    assign cal_abort  = phase != Cal || restart;

endmodule
