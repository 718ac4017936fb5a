// ============================================================================
// sescan_unit_tb.sv              Decoders, loop latency and a behavioural lane
// ============================================================================
`timescale 1ns / 1ps

module sescan_unit_tb;

    // ------------------------------------------------------------------------
    // Lane figures of the behavioural model
    // ------------------------------------------------------------------------
    localparam real UiPs       = 625.0;
    localparam real CodePs     = 19.53125;
    localparam real LevelMv    = 100.0;
    localparam real TrimStepMv = 2.0;
    localparam real DacStepMv  = 4.0;
    localparam real JitterPs   = 40.0;
    localparam real NoiseMv    = 4.0;

    logic        clk200 = 1'b0;
    logic        rst_n  = 1'b1;
    logic [19:0] word   = '0;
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

    int failures = 0;

    task automatic check(input bit condition, input string what);
        if (!condition) begin
            failures++;
            $display("FAIL %s", what);
        end else begin
            $display("ok   %s", what);
        end
    endtask

    // ------------------------------------------------------------------------
    // Register access on clk100
    // ------------------------------------------------------------------------
    task automatic write_register(input logic [5:0] address, input logic [15:0] value);
        @(negedge clk100);
        reg_addr  = address;
        reg_wdata = value;
        reg_we    = 1'b1;
        @(negedge clk100);
        reg_we    = 1'b0;
    endtask

    task automatic wait_scan();
        logic [15:0] status;
        do read_register(6'h02, status); while (!(status[13] && !status[12]));
    endtask

    task automatic read_register(input logic [5:0] address, output logic [15:0] value);
        @(negedge clk100);
        reg_addr = address;
        reg_re   = 1'b1;
        @(negedge clk100);
        reg_re   = 1'b0;
        @(negedge clk100);
        value    = reg_rdata;
    endtask

    // ------------------------------------------------------------------------
    // Decoders against the interface rules
    // ------------------------------------------------------------------------
    logic [5:0]  decode_code;
    logic [15:0] decode_weight;
    logic        decode_i, decode_q;
    logic        decode_negative;
    logic [5:0]  decode_magnitude;
    logic [6:0]  decode_tp_n, decode_tn_n;

    sescan_pi_decode pi_decode (
        .code   (decode_code),
        .weight (decode_weight),
        .sign_i (decode_i),
        .sign_q (decode_q)
    );

    sescan_trim_decode trim_decode (
        .negative  (decode_negative),
        .magnitude (decode_magnitude),
        .tp_n      (decode_tp_n),
        .tn_n      (decode_tn_n)
    );

    task automatic check_decoders();
        int wrong = 0;
        for (int code = 0; code < 64; code++) begin
            int quadrant, step, on_q;
            logic [15:0] weight;
            decode_code = 6'(code);
            #1;
            quadrant = code / 16;
            step     = code % 16;
            on_q     = (quadrant == 0 || quadrant == 2) ? step : 16 - step;
            for (int b = 0; b < 16; b++) weight[b] = b < on_q;
            if (decode_weight !== weight || decode_i !== (quadrant == 1 || quadrant == 2)
                || decode_q !== (quadrant == 2 || quadrant == 3)) wrong++;
        end
        check(wrong == 0, "interpolator decode, 64 codes");

        wrong = 0;
        for (int code = -63; code <= 63; code++) begin
            int m, value;
            logic [6:0] lines;
            m = code < 0 ? -code : code;
            decode_negative  = code < 0;
            decode_magnitude = 6'(m);
            #1;
            lines = code < 0 ? decode_tn_n : decode_tp_n;
            value = 0;
            for (int b = 0; b < 4; b++) if (!lines[b]) value += 1 << b;
            for (int b = 4; b < 7; b++) if (!lines[b]) value += 16;
            if (value != m || (code < 0 ? decode_tp_n : decode_tn_n) !== 7'h7f) wrong++;
            if (!lines[5] && lines[4]) wrong++;
            if (!lines[6] && lines[5]) wrong++;
        end
        check(wrong == 0, "trim decode, codes -63 to 63");
    endtask

    // ------------------------------------------------------------------------
    // Behavioural lane
    // ------------------------------------------------------------------------
    // Words are launched on the falling edge of clk200 after two words of
    // deserialiser delay. Sample j of d0 in frame k is taken at
    // 5 ns k + 1.25 ns j + code x 19.53 ps, e0, d1 and e1 follow at 0.5 UI steps.
    bit          lane_manual = 1'b0;
    logic [19:0] manual_word = '0;
    real         ppm         = 0.0;
    real         start_ui    = 0.3;
    real         offset_mv [5] = '{12.0, -31.0, 5.0, -58.0, 41.0};
    logic [19:0] delay_line [2];
    bit          prbs [127];
    bit          pattern31   = 1'b0;
    bit          inject      = 1'b0;
    logic [30:0] state31     = '1;
    logic [63:0] history31   = '0;
    longint      newest31    = -1;
    longint      frame = 0;

    function automatic real uniform(input real span);
        return span * (($urandom % 20001) / 10000.0 - 1.0);
    endfunction

    function automatic real noise_mv();
        return uniform(NoiseMv) + uniform(NoiseMv) + uniform(NoiseMv);
    endfunction

    function automatic real trim_mv(input int slicer);
        int value;
        logic [6:0] tp, tn;
        tp = trim_tp_n[7 * slicer +: 7];
        tn = trim_tn_n[7 * slicer +: 7];
        value = 0;
        for (int b = 0; b < 4; b++) value += (!tp[b] ? 1 << b : 0) - (!tn[b] ? 1 << b : 0);
        for (int b = 4; b < 7; b++) value += (!tp[b] ? 16 : 0) - (!tn[b] ? 16 : 0);
        return value * TrimStepMv;
    endfunction

    // PRBS31 is made on demand, the last 64 bits kept for jittered look-backs
    function automatic bit bit_at(input longint index);
        if (!pattern31) return prbs[index % 127];
        if (newest31 < 0) newest31 = index - 1;
        while (newest31 < index) begin
            bit next;
            next      = state31[27] ^ state31[30];
            state31   = {state31[29:0], next};
            history31 = {history31[62:0], next};
            newest31++;
        end
        if (newest31 - index > 63) $fatal(1, "PRBS31 look-back of %0d bits", newest31 - index);
        return history31[newest31 - index];
    endfunction

    function automatic real signal_mv(input real time_ps);
        real position;
        longint index;
        position = (time_ps + uniform(JitterPs)) * (1.0 + ppm * 1e-6) / UiPs + start_ui;
        index    = longint'($floor(position));
        return bit_at(index) ? LevelMv : -LevelMv;
    endfunction

    function automatic logic slicer(input int index, input real time_ps, input real threshold_mv);
        real input_mv;
        input_mv = ctle_en ? signal_mv(time_ps) : 0.0;
        return input_mv + offset_mv[index] - trim_mv(index) - threshold_mv + noise_mv() > 0.0;
    endfunction

    function automatic logic [19:0] lane_word(input longint number);
        logic [19:0] value;
        real base, scan_delay, threshold;
        int  offset;
        offset     = (int'(scan_code) - int'(cdr_code) + 64) % 64;
        scan_delay = offset * CodePs;
        threshold  = (int'(dac_code) - 64) * DacStepMv;
        for (int j = 0; j < 4; j++) begin
            base = number * 5000.0 + j * 1250.0 + cdr_code * CodePs;
            value[j]      = slicer(0, base, 0.0);
            value[4 + j]  = slicer(1, base + 2.0 * 312.5, 0.0);
            value[8 + j]  = slicer(2, base + 312.5, 0.0);
            value[12 + j] = slicer(3, base + 3.0 * 312.5, 0.0);
            if (j == 0 && inject) begin
                value[0] = ~value[0];
                inject   = 1'b0;
            end
            value[16 + j] = scan_en ? slicer(4, number * 5000.0 + j * 1250.0 + cdr_code * CodePs + scan_delay,
                                             threshold) : 1'b0;
        end
        return value;
    endfunction

    initial begin
        logic [6:0] state;
        state = 7'h7f;
        for (int n = 0; n < 127; n++) begin
            prbs[n] = state[6] ^ state[5];
            state   = {state[5:0], prbs[n]};
        end
        delay_line[0] = '0;
        delay_line[1] = '0;
    end

    always @(negedge clk200) begin
        frame <= frame + 1;
        if (lane_manual) begin
            word <= manual_word;
        end else begin
            delay_line[0] <= lane_word(frame);
            delay_line[1] <= delay_line[0];
            word          <= delay_line[1];
        end
    end

    always @(phase) $display("     %0.3f us: phase %0d", $realtime / 1000.0, phase);

    // ------------------------------------------------------------------------
    // Loop latency
    // ------------------------------------------------------------------------
    // With the loop at code 8 and quiet words, one half of all-late votes is
    // captured and the clk200 edges until the CDR word moves are counted.
    task automatic measure_latency(input int alignment, output int edges);
        logic [15:0] previous;
        lane_manual = 1'b1;
        manual_word = '0;
        write_register(6'h08, 16'd8);
        repeat (8 + alignment) @(posedge clk200);
        check(cdr_code == 6'd8, $sformatf("loop quiet at code 8 before the votes, alignment %0d", alignment));
        previous = pi_cdr_w;
        manual_word = 20'h00ff0;   // d0 0, d1 1, e0 1, e1 0: every edge late
        @(posedge clk200);         // capture edge
        manual_word = '0;
        edges = 0;
        while (pi_cdr_w === previous && edges < 20) begin
            @(posedge clk200);
            #0.1;
            edges++;
        end
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------
    initial begin
        logic [15:0] value;
        int          edges [2];
        int          expected;
        int          found;
        int          transitions, agreements;
        real         fraction [6];
        int          offset;

        rst_n = 1'b0;
        check_decoders();

        #20 rst_n = 1'b1;

        // calibration, then lock with the default registers
        wait (phase == 3'd2 || phase == 3'd5);
        check(phase == 3'd2, "calibration ends in lock phase");
        for (int k = 0; k < 5; k++) begin
            read_register(6'h0c + 6'(k), value);
            expected = int'(offset_mv[k] / TrimStepMv);
            found = value[6] ? -int'(value[5:0]) : int'(value[5:0]);
            check(found >= expected - 2 && found <= expected + 2,
                  $sformatf("slicer %0d trim %s%0d near %0d", k, value[6] ? "-" : "+", value[5:0], expected));
            read_register(6'h11 + 6'(3 * k + 1), value);
            check(value >= 72 && value <= 184, $sformatf("slicer %0d ones at its code %0d of 256", k, value));
        end

        wait (phase == 3'd4 || phase == 3'd5);
        check(phase == 3'd4 && locked, "lock at 0 ppm");

        // PRBS7 after lock
        repeat (64) @(posedge clk100);
        write_register(6'h01, 16'h0020);
        repeat (1000) @(posedge clk100);
        read_register(6'h02, value);
        check(value[11], "PRBS7 checker in sync");
        read_register(6'h20, value);
        check(value == 0, $sformatf("PRBS7 errors %0d", value));
        read_register(6'h22, value);
        begin
            logic [15:0] high;
            read_register(6'h23, high);
            check({high, value} >= 32'd15000, $sformatf("PRBS7 bits %0d", {high, value}));
        end

        // one wrong bit counts once
        inject = 1'b1;
        repeat (100) @(posedge clk100);
        read_register(6'h20, value);
        check(value == 1, $sformatf("one injected error counts %0d", value));

        // PRBS31
        pattern31 = 1'b1;
        write_register(6'h01, 16'h0010);
        repeat (200) @(posedge clk100);
        write_register(6'h01, 16'h0030);
        repeat (1000) @(posedge clk100);
        read_register(6'h02, value);
        check(value[11], "PRBS31 checker in sync");
        read_register(6'h20, value);
        check(value == 0, $sformatf("PRBS31 errors %0d", value));
        read_register(6'h22, value);
        check(value >= 15000, $sformatf("PRBS31 bits %0d", value));
        pattern31 = 1'b0;
        write_register(6'h01, 16'h0000);
        repeat (200) @(posedge clk100);

        // time scan around the edges that follow d0 and d1
        write_register(6'h01, 16'h0002);
        wait (phase == 3'd3);
        foreach (fraction[n]) begin
            offset = n < 3 ? 8 + 8 * n : 16 + 8 * n;
            write_register(6'h25, 16'(offset));
            write_register(6'h24, 16'h0121);   // start, time, 2^8 words, settle 4
            wait_scan();
            read_register(6'h27, value);
            transitions = value;
            read_register(6'h28, value);
            agreements = value;
            fraction[n] = transitions == 0 ? -1.0 : real'(agreements) / transitions;
            $display("     offset %0d: %0d transitions, %0d agree with the later bit", offset,
                     transitions, agreements);
        end
        check(fraction[0] >= 0.0 && fraction[0] < 0.1 && fraction[2] > 0.9, "edge CDF after d0 rises from 0 to 1");
        check(fraction[3] >= 0.0 && fraction[3] < 0.1 && fraction[5] > 0.9, "edge CDF after d1 rises from 0 to 1");
        begin
            logic [15:0] low, high;
            read_register(6'h2c, low);
            read_register(6'h2d, high);
            check($signed(low) <= 0 && $signed(high) >= 0 && $signed(high) - $signed(low) <= 6,
                  $sformatf("CDR code excursion during the count %0d to %0d", $signed(low), $signed(high)));
        end

        // amplitude scan at 40 mV and 160 mV above zero
        write_register(6'h26, 16'd74);
        write_register(6'h24, 16'h0123);
        wait_scan();
        read_register(6'h28, value);
        check(value < 16, $sformatf("ones read as zero at +40 mV: %0d", value));
        write_register(6'h26, 16'd104);
        write_register(6'h24, 16'h0123);
        wait_scan();
        read_register(6'h27, transitions);
        read_register(6'h28, value);
        check(value == transitions, $sformatf("ones read as zero at +160 mV: %0d of %0d", value, transitions));

        write_register(6'h01, 16'h0000);
        wait (phase == 3'd4);
        repeat (2) @(posedge clk100);
        check(!scan_en && dac_code == 7'd64, "scan path off after the scan");

        // frequency offset, from a restart that skips calibration
        ppm = 200.0;
        write_register(6'h01, 16'h0005);
        repeat (4) @(posedge clk100);
        wait (phase == 3'd4 || phase == 3'd5);
        check(phase == 3'd4, "lock at +200 ppm");
        repeat (2000) @(posedge clk100);
        found = 0;
        repeat (64) begin
            repeat (32) @(posedge clk100);
            read_register(6'h09, value);
            found += $signed(value);
        end
        found /= 64;
        check((found >= 80 && found <= 130) || (found >= -130 && found <= -80),
              $sformatf("mean loop frequency %0d / 1024 code a word at +200 ppm", found));

        // loop latency at both word alignments
        measure_latency(0, edges[0]);
        measure_latency(1, edges[1]);
        $display("     capture to CDR word change: %0d and %0d clk200 edges", edges[0], edges[1]);
        check((edges[0] == 2 && edges[1] == 3) || (edges[0] == 3 && edges[1] == 2),
              "newer half reaches the interpolator in 2 clk200 periods");

        // lock time-out on a lane without transitions
        manual_word = '0;
        write_register(6'h04, 16'd2);
        write_register(6'h01, 16'h0005);
        repeat (4) @(posedge clk100);
        wait (phase == 3'd5);
        read_register(6'h02, value);
        check(value[7:5] == 3'd3 && !locked, $sformatf("lock time-out, status %h", value));
        write_register(6'h04, 16'h0100);
        lane_manual = 1'b0;

        // calibration that cannot succeed
        offset_mv[3] = 200.0;
        write_register(6'h01, 16'h0001);
        repeat (4) @(posedge clk100);
        wait (phase == 3'd5);
        read_register(6'h02, value);
        check(cal_fail && value[7:5] == 3'd2 && value[10:8] == 3'd3,
              $sformatf("cal_fail on slicer 3, status %h", value));

        // out-of-range address
        read_register(6'h3f, value);
        check(value == 0, "unmapped address reads 0");
        read_register(6'h02, value);
        check(value[14], "unmapped address sets the error flag");

        $display("unit_failures = %0d", failures);
        $finish;
    end

    initial begin
        #20ms;
        $display("FAIL time limit");
        $display("unit_failures = %0d", failures + 1);
        $finish;
    end

endmodule
