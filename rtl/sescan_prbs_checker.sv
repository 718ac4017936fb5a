// ============================================================================
// sescan_prbs_checker.sv         Self-synchronising PRBS7 and PRBS31 checker
// ============================================================================
module sescan_prbs_checker (
    input  logic        clk100,
    input  logic        rst100_n,
    input  logic        prbs31,
    input  logic        clear,
    input  logic        valid,
    input  logic [15:0] data,
    output logic        synced,
    output logic [31:0] errors,
    output logic [31:0] bits
);

    // x^7 + x^6 + 1 and x^31 + x^28 + 1, bit n = bit n-a xor bit n-b
    localparam int SyncWords = 4;
    localparam int LossWords = 4;

    logic [30:0] history;
    logic [30:0] history_next;
    logic [15:0] predicted;
    logic [4:0]  mismatches;
    logic        last_prbs31;
    logic [2:0]  clean_run;
    logic [2:0]  bad_run;
    logic        counting;
    logic        checked;
    logic        checked_live;
    logic [4:0]  counted_errors;
    logic [32:0] errors_sum;
    logic [28:0] words_sum;

    // ------------------------------------------------------------------------
    // Prediction
    // ------------------------------------------------------------------------
    // history[30] is the newest bit. While hunting, the prediction runs on
    // the received bits. Once synchronised it runs on its own reference, so
    // one wrong bit is counted once and not once for each tap.
    always_comb begin
        logic [46:0] chain;
        logic        next;
        chain = {16'd0, history};
        for (int i = 0; i < 16; i++) begin
            next = prbs31 ? chain[31 + i - 28] ^ chain[31 + i - 31]
                          : chain[31 + i - 6] ^ chain[31 + i - 7];
            predicted[i]    = next;
            chain[31 + i] = synced ? next : data[i];
        end
        history_next = chain[46:16];
    end

    function automatic logic [3:0] count8(input logic [7:0] value);
        logic [1:0] pairs [4];
        logic [2:0] quads [2];
        for (int p = 0; p < 4; p++) pairs[p] = {1'b0, value[2 * p]} + {1'b0, value[2 * p + 1]};
        for (int q = 0; q < 2; q++) quads[q] = {1'b0, pairs[2 * q]} + {1'b0, pairs[2 * q + 1]};
        return {1'b0, quads[0]} + {1'b0, quads[1]};
    endfunction

    assign mismatches = {1'b0, count8(predicted[7:0] ^ data[7:0])} + {1'b0, count8(predicted[15:8] ^ data[15:8])};

    // ------------------------------------------------------------------------
    // Counters
    // ------------------------------------------------------------------------
    // The counters add the word before, so the mismatch count and the 32-bit
    // carries sit in different cycles. Bits are counted as words of 16.
    assign errors_sum = {1'b0, errors} + {28'd0, counted_errors};
    assign words_sum  = {1'b0, bits[31:4]} + 29'd1;

    always_ff @(posedge clk100 or negedge rst100_n) begin
        if (!rst100_n) begin
            counting       <= 1'b0;
            checked        <= 1'b0;
            checked_live   <= 1'b0;
            counted_errors <= '0;
            errors         <= '0;
            bits           <= '0;
        end else begin
            counting       <= valid && synced;
            checked        <= valid;
            checked_live   <= |history_next;
            counted_errors <= mismatches;

            if (clear) begin
                errors <= '0;
                bits   <= '0;
            end else if (counting) begin
                errors <= errors_sum[32] ? 32'hffffffff : errors_sum[31:0];
                bits   <= words_sum[28] ? 32'hffffffff : {words_sum[27:0], 4'd0};
            end
        end
    end

    // ------------------------------------------------------------------------
    // Synchronisation
    // ------------------------------------------------------------------------
    // Sync is taken after 4 clean words with a non-zero history, because an
    // all-zero input predicts itself, and lost after 4 words in a row with
    // more than 4 wrong bits. Each word is judged one word clock after its
    // check, from the registered mismatch count, because the prediction and
    // count alone fill the word clock at the slow corner. While the judgement
    // is pending the prediction still runs on the received bits, so a word
    // that completes sync is simply checked once more against the reference.
    always_ff @(posedge clk100 or negedge rst100_n) begin
        if (!rst100_n) begin
            history     <= '0;
            synced      <= 1'b0;
            last_prbs31 <= 1'b0;
            clean_run   <= '0;
            bad_run     <= '0;
        end else begin
            last_prbs31 <= prbs31;

            if (valid) history <= history_next;

            if (checked) begin
                if (!synced) begin
                    if (counted_errors == 5'd0 && checked_live) begin
                        clean_run <= clean_run + 3'd1;
                        if (clean_run == 3'(SyncWords - 1)) begin
                            synced  <= 1'b1;
                            bad_run <= '0;
                        end
                    end else begin
                        clean_run <= '0;
                    end
                end else begin
                    if (counted_errors > 5'd4) begin
                        bad_run <= bad_run + 3'd1;
                        if (bad_run == 3'(LossWords - 1)) begin
                            synced    <= 1'b0;
                            clean_run <= '0;
                        end
                    end else begin
                        bad_run <= '0;
                    end
                end
            end

            if (prbs31 != last_prbs31) begin
                synced    <= 1'b0;
                clean_run <= '0;
            end
        end
    end

endmodule
