// ============================================================================
// sescan_gearbox.sv              Word capture, Alexander votes, 200 to 100 MHz
// ============================================================================
module sescan_gearbox (
    input  logic        clk200,
    input  logic        rst200_n,
    input  logic        clk100_phase,
    input  logic [19:0] word,
    output logic [7:0]  pair_d0,
    output logic [7:0]  pair_d1,
    output logic [7:0]  pair_e0,
    output logic [7:0]  pair_e1,
    output logic [7:0]  pair_s,
    output logic [3:0]  pair_early_old,
    output logic [3:0]  pair_late_old,
    output logic [3:0]  pair_early_new,
    output logic [3:0]  pair_late_new,
    output logic [4:0]  pair_net_old,
    output logic [4:0]  pair_net_new
);

    logic [7:0]  word_early;
    logic [7:0]  word_late;
    logic [11:0] word_pairs;

    logic [19:0] capture;
    logic [7:0]  capture_early;
    logic [7:0]  capture_late;
    logic [11:0] capture_pairs;
    logic [3:0]  half_early;
    logic [3:0]  half_late;
    logic [4:0]  half_net;

    logic [19:0] first;
    logic [3:0]  first_early;
    logic [3:0]  first_late;
    logic [4:0]  first_net;

    // ------------------------------------------------------------------------
    // Votes
    // ------------------------------------------------------------------------
    // Serial order is d0[j], e0[j], d1[j], e1[j], d0[j+1]. An edge sample
    // equal to the earlier bit means the clock is early (code must rise),
    // equal to the later bit means it is late. The first edge of a group
    // follows d1[3] and e1[3] of the group before, which the capture holds.
    //
    // The votes are formed from the word pins ahead of the capture flops.
    // The lane launches word on the falling edge of clk200, so a few gates
    // fit in the half period before the rising edge, and the loop keeps its
    // latency without a deeper path behind the capture.
    always_comb begin
        logic [3:0] d0, d1, e0;
        logic [3:0] earlier, middle;

        d0 = word[3:0];
        d1 = word[7:4];
        e0 = word[11:8];

        earlier = {word[6:4], capture[7]};
        middle  = {word[14:12], capture[15]};

        for (int j = 0; j < 4; j++) begin
            word_early[2 * j]     = earlier[j] != d0[j] && middle[j] == earlier[j];
            word_late[2 * j]      = earlier[j] != d0[j] && middle[j] == d0[j];
            word_early[2 * j + 1] = d0[j] != d1[j] && e0[j] == d0[j];
            word_late[2 * j + 1]  = d0[j] != d1[j] && e0[j] == d1[j];
        end
    end

    // early less late of two edges, as a table so that it maps to gates
    function automatic logic [2:0] net2(input logic [1:0] early, input logic [1:0] late);
        case ({early[1], late[1], early[0], late[0]})
            4'b1010:                   return 3'd2;
            4'b1000, 4'b0010, 4'b1011,
            4'b1110:                   return 3'd1;
            4'b0101:                   return 3'b110;
            4'b0100, 4'b0001, 4'b0111,
            4'b1101:                   return 3'b111;
            default:                   return 3'd0;
        endcase
    endfunction

    // Pairs of edges are summed ahead of the capture too, so that only the
    // two adds of the net vote remain in the 5 ns path into the pair register.
    always_comb
        for (int p = 0; p < 4; p++) word_pairs[3 * p +: 3] = net2(word_early[2 * p +: 2], word_late[2 * p +: 2]);

    // ------------------------------------------------------------------------
    // Capture
    // ------------------------------------------------------------------------
    always_ff @(posedge clk200 or negedge rst200_n) begin
        if (!rst200_n) begin
            capture       <= '0;
            capture_early <= '0;
            capture_late  <= '0;
            capture_pairs <= '0;
        end else begin
            capture       <= word;
            capture_early <= word_early;
            capture_late  <= word_late;
            capture_pairs <= word_pairs;
        end
    end

    function automatic logic [3:0] count8(input logic [7:0] value);
        logic [1:0] pairs [4];
        logic [2:0] quads [2];
        for (int p = 0; p < 4; p++) pairs[p] = {1'b0, value[2 * p]} + {1'b0, value[2 * p + 1]};
        for (int q = 0; q < 2; q++) quads[q] = {1'b0, pairs[2 * q]} + {1'b0, pairs[2 * q + 1]};
        return {1'b0, quads[0]} + {1'b0, quads[1]};
    endfunction

    // early less late over 8 edges, from the sums of its pairs of edges
    function automatic logic [4:0] net8(input logic [11:0] pairs);
        logic [3:0] quads [2];
        for (int q = 0; q < 2; q++)
            quads[q] = {pairs[6 * q + 2], pairs[6 * q +: 3]} + {pairs[6 * q + 5], pairs[6 * q + 3 +: 3]};
        return {quads[0][3], quads[0]} + {quads[1][3], quads[1]};
    endfunction

    assign half_early = count8(capture_early);
    assign half_late  = count8(capture_late);
    assign half_net   = net8(capture_pairs);

    // ------------------------------------------------------------------------
    // Pairing
    // ------------------------------------------------------------------------
    // The older half is parked while clk100 rises. The pair loads while
    // clk100 falls and is stable across the next rising edge, which reads it
    // 5 ns later. Each half's net vote (early less late) is formed on the
    // way into the pair, so that the half-cycle path into clk100 holds one
    // 5-bit add ahead of the loop's select.

    // The older half loads at every clk200 edge, because only the pair reads
    // it, one edge after the load that parks it. This keeps the load enable
    // out of the 5 ns path of the net vote.
    always_ff @(posedge clk200 or negedge rst200_n) begin
        if (!rst200_n) begin
            first       <= '0;
            first_early <= '0;
            first_late  <= '0;
            first_net   <= '0;
        end else begin
            first       <= capture;
            first_early <= half_early;
            first_late  <= half_late;
            first_net   <= half_net;
        end
    end

    always_ff @(posedge clk200 or negedge rst200_n) begin
        if (!rst200_n) begin
            pair_d0        <= '0;
            pair_d1        <= '0;
            pair_e0        <= '0;
            pair_e1        <= '0;
            pair_s         <= '0;
            pair_early_old <= '0;
            pair_late_old  <= '0;
            pair_early_new <= '0;
            pair_late_new  <= '0;
            pair_net_old   <= '0;
            pair_net_new   <= '0;
        end else if (clk100_phase) begin
            pair_d0        <= {capture[3:0],   first[3:0]};
            pair_d1        <= {capture[7:4],   first[7:4]};
            pair_e0        <= {capture[11:8],  first[11:8]};
            pair_e1        <= {capture[15:12], first[15:12]};
            pair_s         <= {capture[19:16], first[19:16]};
            pair_early_old <= first_early;
            pair_late_old  <= first_late;
            pair_early_new <= half_early;
            pair_late_new  <= half_late;
            pair_net_old   <= first_net;
            pair_net_new   <= half_net;
        end
    end

endmodule
