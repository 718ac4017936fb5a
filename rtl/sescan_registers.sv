// ============================================================================
// sescan_registers.sv            Register block on the word clock
// ============================================================================
module sescan_registers (
    input  logic        clk100,
    input  logic        rst100_n,
    input  logic [5:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_we,
    input  logic        reg_re,
    output logic [15:0] reg_rdata,

    // control
    output logic        restart,
    output logic        scan_request,
    output logic        skip_cal,
    output logic        loop_hold,
    output logic        prbs31,
    output logic        prbs_clear,
    output logic [15:0] cal_timeout,
    output logic [15:0] lock_timeout,
    output logic [15:0] scan_timeout,
    output logic [3:0]  cal_window,
    output logic [3:0]  cal_settle,
    output logic [3:0]  lock_window,
    output logic [3:0]  lock_shift,
    output logic        code_load,
    output logic        trim_write,
    output logic [2:0]  trim_slicer,
    output logic        scan_start,
    output logic        scan_amplitude,
    output logic [3:0]  scan_window,
    output logic [3:0]  scan_settle,
    output logic [5:0]  scan_offset,
    output logic [6:0]  scan_dac,

    // status
    input  logic [2:0]  phase,
    input  logic        locked,
    input  logic        lock_noise,
    input  logic        cal_failed,
    input  logic [2:0]  fail_cause,
    input  logic [2:0]  fail_slicer,
    input  logic        prbs_synced,
    input  logic        scan_busy,
    input  logic        scan_done,
    input  logic [5:0]  cdr_code,
    input  logic [5:0]  scan_code,
    input  logic [13:0] frequency,
    input  logic [15:0] lock_early,
    input  logic [15:0] lock_late,
    input  logic [6:0]  trim [5],
    input  logic [15:0] count_below [5],
    input  logic [15:0] count_at [5],
    input  logic [15:0] count_above [5],
    input  logic [31:0] prbs_errors,
    input  logic [31:0] prbs_bits,
    input  logic [15:0] scan_count [4],
    input  logic [5:0]  scan_code_start,
    input  logic [15:0] scan_excursion_min,
    input  logic [15:0] scan_excursion_max,
    input  logic [2:0]  scan_flags,
    input  logic [12:0] scan_histogram [7]
);

    // ------------------------------------------------------------------------
    // Register map
    // ------------------------------------------------------------------------
    localparam logic [5:0] Id              = 6'h00;
    localparam logic [5:0] Control         = 6'h01;
    localparam logic [5:0] Status          = 6'h02;
    localparam logic [5:0] CalTimeout      = 6'h03;
    localparam logic [5:0] LockTimeout     = 6'h04;
    localparam logic [5:0] ScanTimeout     = 6'h05;
    localparam logic [5:0] CalConfig       = 6'h06;
    localparam logic [5:0] LockConfig      = 6'h07;
    localparam logic [5:0] CdrCode         = 6'h08;
    localparam logic [5:0] CdrFrequency    = 6'h09;
    localparam logic [5:0] LockEarly       = 6'h0a;
    localparam logic [5:0] LockLate        = 6'h0b;
    localparam logic [5:0] TrimFirst       = 6'h0c;
    localparam logic [5:0] CalCountFirst   = 6'h11;
    localparam logic [5:0] PrbsErrorsLow   = 6'h20;
    localparam logic [5:0] PrbsErrorsHigh  = 6'h21;
    localparam logic [5:0] PrbsBitsLow     = 6'h22;
    localparam logic [5:0] PrbsBitsHigh    = 6'h23;
    localparam logic [5:0] ScanControl     = 6'h24;
    localparam logic [5:0] ScanOffset      = 6'h25;
    localparam logic [5:0] ScanDac         = 6'h26;
    localparam logic [5:0] ScanCountFirst  = 6'h27;
    localparam logic [5:0] ScanCodeStart   = 6'h2b;
    localparam logic [5:0] ScanExcursionLo = 6'h2c;
    localparam logic [5:0] ScanExcursionHi = 6'h2d;
    localparam logic [5:0] ScanStatus      = 6'h2e;
    localparam logic [5:0] ScanBinFirst    = 6'h2f;
    localparam logic [5:0] LockStatus      = 6'h36;
    localparam logic [5:0] Last            = 6'h36;

    localparam logic [15:0] IdValue = 16'h5e5c;

    logic        address_error;
    logic [5:0]  read_address;
    logic        read_pending;
    logic [15:0] errors_high;
    logic [15:0] bits_high;
    logic [15:0] read_value;
    logic        write_control;
    logic        write_scan_control;
    logic        write_code;

    assign write_control      = reg_we && reg_addr == Control;
    assign write_scan_control = reg_we && reg_addr == ScanControl;
    assign write_code         = reg_we && reg_addr == CdrCode;

    // ------------------------------------------------------------------------
    // Writes
    // ------------------------------------------------------------------------
    // START, PRBS_CLEAR, ERROR_CLEAR and scan START are single-cycle strobes.
    always_ff @(posedge clk100 or negedge rst100_n) begin
        if (!rst100_n) begin
            restart        <= 1'b0;
            scan_request   <= 1'b0;
            skip_cal       <= 1'b0;
            loop_hold      <= 1'b0;
            prbs31         <= 1'b0;
            prbs_clear     <= 1'b0;
            cal_timeout    <= 16'h0200;
            lock_timeout   <= 16'h0100;
            scan_timeout   <= 16'hffff;
            cal_window     <= 4'd5;
            cal_settle     <= 4'd4;
            lock_window    <= 4'd8;
            lock_shift     <= 4'd3;
            scan_start     <= 1'b0;
            scan_amplitude <= 1'b0;
            scan_window    <= 4'd8;
            scan_settle    <= 4'd4;
            scan_offset    <= '0;
            scan_dac       <= 7'd64;
            address_error  <= 1'b0;
        end else begin
            restart    <= write_control && reg_wdata[0];
            prbs_clear <= write_control && reg_wdata[5];
            scan_start <= write_scan_control && reg_wdata[0];

            if (write_control) begin
                scan_request <= reg_wdata[1];
                skip_cal     <= reg_wdata[2];
                loop_hold    <= reg_wdata[3];
                prbs31       <= reg_wdata[4];
                if (reg_wdata[6]) address_error <= 1'b0;
            end

            // HOLD in a CDR_CODE write holds the loop on the edge that loads
            // the code, so no vote can move a parked code.
            if (write_code && reg_wdata[15])
                loop_hold <= 1'b1;

            if (reg_we)
                case (reg_addr)
                    CalTimeout:  cal_timeout  <= reg_wdata;
                    LockTimeout: lock_timeout <= reg_wdata;
                    ScanTimeout: scan_timeout <= reg_wdata;
                    CalConfig:   {cal_settle, cal_window} <= reg_wdata[7:0];
                    LockConfig:  {lock_shift, lock_window} <= reg_wdata[7:0];
                    ScanControl: begin
                        scan_amplitude <= reg_wdata[1];
                        scan_window    <= reg_wdata[5:2];
                        scan_settle    <= reg_wdata[9:6];
                    end
                    ScanOffset:  scan_offset <= reg_wdata[5:0];
                    ScanDac:     scan_dac    <= reg_wdata[6:0];
                    default: ;
                endcase

            if ((reg_we && reg_addr > Last) || (read_pending && read_address > Last))
                address_error <= 1'b1;
        end
    end

    assign code_load   = write_code;
    assign trim_write  = reg_we && reg_addr >= TrimFirst && reg_addr < TrimFirst + 6'd5;
    assign trim_slicer = 3'(reg_addr - TrimFirst);

    // ------------------------------------------------------------------------
    // Reads
    // ------------------------------------------------------------------------
    // The address and strobe of a read are registered first, and the mux
    // loads reg_rdata at the next edge. The host's input budget then ends at
    // a flop instead of crossing the mux.
    always_ff @(posedge clk100 or negedge rst100_n) begin
        if (!rst100_n) begin
            read_address <= '0;
            read_pending <= 1'b0;
        end else begin
            read_pending <= reg_re;
            if (reg_re) read_address <= reg_addr;
        end
    end

    always_comb begin
        read_value = '0;
        case (read_address)
            Id:              read_value = IdValue;
            Control:         read_value = {11'd0, prbs31, loop_hold, skip_cal, scan_request, 1'b0};
            Status:          read_value = {scan_flags != '0 && !scan_start, address_error, scan_done && !scan_start,
                                           scan_busy || scan_start, prbs_synced,
                                           fail_slicer, fail_cause, cal_failed, locked, phase};
            CalTimeout:      read_value = cal_timeout;
            LockTimeout:     read_value = lock_timeout;
            ScanTimeout:     read_value = scan_timeout;
            CalConfig:       read_value = {8'd0, cal_settle, cal_window};
            LockConfig:      read_value = {8'd0, lock_shift, lock_window};
            CdrCode:         read_value = {loop_hold, 1'b0, scan_code, 2'd0, cdr_code};
            CdrFrequency:    read_value = {{2{frequency[13]}}, frequency};
            LockEarly:       read_value = lock_early;
            LockLate:        read_value = lock_late;
            PrbsErrorsLow:   read_value = prbs_errors[15:0];
            PrbsErrorsHigh:  read_value = errors_high;
            PrbsBitsLow:     read_value = prbs_bits[15:0];
            PrbsBitsHigh:    read_value = bits_high;
            ScanControl:     read_value = {6'd0, scan_settle, scan_window, scan_amplitude, 1'b0};
            ScanOffset:      read_value = {10'd0, scan_offset};
            ScanDac:         read_value = {9'd0, scan_dac};
            ScanCodeStart:   read_value = {10'd0, scan_code_start};
            ScanExcursionLo: read_value = scan_excursion_min;
            ScanExcursionHi: read_value = scan_excursion_max;
            ScanStatus:      read_value = {13'd0, scan_flags};
            LockStatus:      read_value = {15'd0, lock_noise};
            // The register blocks are ORed, not chained as priority selects,
            // because their addresses never overlap and a chain of 24 selects
            // filled the word clock at the slow corner.
            default: begin
                for (int k = 0; k < 5; k++) begin
                    read_value |= {16{read_address == TrimFirst + 6'(k)}} & {9'd0, trim[k]};
                    read_value |= {16{read_address == CalCountFirst + 6'(3 * k)}} & count_below[k];
                    read_value |= {16{read_address == CalCountFirst + 6'(3 * k + 1)}} & count_at[k];
                    read_value |= {16{read_address == CalCountFirst + 6'(3 * k + 2)}} & count_above[k];
                end
                for (int n = 0; n < 4; n++)
                    read_value |= {16{read_address == ScanCountFirst + 6'(n)}} & scan_count[n];
                for (int b = 0; b < 7; b++)
                    read_value |= {16{read_address == ScanBinFirst + 6'(b)}} & {3'd0, scan_histogram[b]};
            end
        endcase
    end

    // Reading a low half latches its high half, so a 32-bit counter reads
    // consistently while it runs.
    always_ff @(posedge clk100 or negedge rst100_n) begin
        if (!rst100_n) begin
            reg_rdata   <= '0;
            errors_high <= '0;
            bits_high   <= '0;
        end else if (read_pending) begin
            reg_rdata <= read_value;
            if (read_address == PrbsErrorsLow) errors_high <= prbs_errors[31:16];
            if (read_address == PrbsBitsLow)   bits_high   <= prbs_bits[31:16];
        end
    end

endmodule
