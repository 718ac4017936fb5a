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
    output logic [4:0]  pair_net_old,
    output logic [3:0]  pair_early_new,
    output logic [3:0]  pair_late_new
);

    logic [19:0] capture;
    logic        last_d1;
    logic        last_e1;
    logic [3:0]  half_early;
    logic [3:0]  half_late;

    logic [19:0] first;
    logic [3:0]  first_early;
    logic [3:0]  first_late;

    // ------------------------------------------------------------------------
    // Capture
    // ------------------------------------------------------------------------
    // The lane launches word on the falling edge of clk200, so the rising
    // edge sees it half a period from either change.
    always_ff @(posedge clk200 or negedge rst200_n) begin
        if (!rst200_n) begin
            capture <= '0;
            last_d1 <= 1'b0;
            last_e1 <= 1'b0;
        end else begin
            capture <= word;
            last_d1 <= capture[7];
            last_e1 <= capture[15];
        end
    end

    // ------------------------------------------------------------------------
    // Votes of one half
    // ------------------------------------------------------------------------
    // Serial order is d0[j], e0[j], d1[j], e1[j], d0[j+1]. An edge sample
    // equal to the earlier bit means the clock is early (code must rise),
    // equal to the later bit means it is late.
    function automatic logic [3:0] count8(input logic [7:0] value);
        logic [1:0] pairs [4];
        logic [2:0] quads [2];
        for (int p = 0; p < 4; p++) pairs[p] = {1'b0, value[2 * p]} + {1'b0, value[2 * p + 1]};
        for (int q = 0; q < 2; q++) quads[q] = {1'b0, pairs[2 * q]} + {1'b0, pairs[2 * q + 1]};
        return {1'b0, quads[0]} + {1'b0, quads[1]};
    endfunction

    always_comb begin
        logic [3:0] d0, d1, e0;
        logic [2:0] e1;
        logic [3:0] earlier, middle;
        logic [7:0] early_bits, late_bits;

        d0 = capture[3:0];
        d1 = capture[7:4];
        e0 = capture[11:8];
        e1 = capture[14:12];

        earlier = {d1[2:0], last_d1};
        middle  = {e1[2:0], last_e1};

        for (int j = 0; j < 4; j++) begin
            early_bits[2 * j]     = earlier[j] != d0[j] && middle[j] == earlier[j];
            late_bits[2 * j]      = earlier[j] != d0[j] && middle[j] == d0[j];
            early_bits[2 * j + 1] = d0[j] != d1[j] && e0[j] == d0[j];
            late_bits[2 * j + 1]  = d0[j] != d1[j] && e0[j] == d1[j];
        end

        half_early = count8(early_bits);
        half_late  = count8(late_bits);
    end

    // ------------------------------------------------------------------------
    // Pairing
    // ------------------------------------------------------------------------
    // The older half is parked while clk100 rises. The pair loads while
    // clk100 falls and is stable across the next rising edge, which reads it
    // 5 ns later. The vote counts of the two halves are kept apart, so that
    // no adder sits between the capture and the pair, and the older half's
    // net vote is formed from its parked counts.
    always_ff @(posedge clk200 or negedge rst200_n) begin
        if (!rst200_n) begin
            first          <= '0;
            first_early    <= '0;
            first_late     <= '0;
            pair_d0        <= '0;
            pair_d1        <= '0;
            pair_e0        <= '0;
            pair_e1        <= '0;
            pair_s         <= '0;
            pair_early_old <= '0;
            pair_late_old  <= '0;
            pair_net_old   <= '0;
            pair_early_new <= '0;
            pair_late_new  <= '0;
        end else if (!clk100_phase) begin
            first          <= capture;
            first_early    <= half_early;
            first_late     <= half_late;
        end else begin
            pair_d0        <= {capture[3:0],   first[3:0]};
            pair_d1        <= {capture[7:4],   first[7:4]};
            pair_e0        <= {capture[11:8],  first[11:8]};
            pair_e1        <= {capture[15:12], first[15:12]};
            pair_s         <= {capture[19:16], first[19:16]};
            pair_early_old <= first_early;
            pair_late_old  <= first_late;
            pair_net_old   <= {1'b0, first_early} - {1'b0, first_late};
            pair_early_new <= half_early;
            pair_late_new  <= half_late;
        end
    end

endmodule
