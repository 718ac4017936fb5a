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
    output logic [4:0]  pair_early,
    output logic [4:0]  pair_late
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
    always_comb begin
        logic [3:0] d0, d1, e0, e1;
        logic       earlier, middle, later;

        d0 = capture[3:0];
        d1 = capture[7:4];
        e0 = capture[11:8];
        e1 = capture[15:12];
        half_early = '0;
        half_late  = '0;

        for (int j = 0; j < 4; j++) begin
            earlier = j == 0 ? last_d1 : d1[j - 1];
            middle  = j == 0 ? last_e1 : e1[j - 1];
            later   = d0[j];
            if (earlier != later) begin
                if (middle == earlier) half_early = half_early + 4'd1;
                else                    half_late  = half_late + 4'd1;
            end

            if (d0[j] != d1[j]) begin
                if (e0[j] == d0[j]) half_early = half_early + 4'd1;
                else                half_late  = half_late + 4'd1;
            end
        end
    end

    // ------------------------------------------------------------------------
    // Pairing
    // ------------------------------------------------------------------------
    // The older half is parked while clk100 rises. The pair loads while
    // clk100 falls and is stable across the next rising edge, which reads it
    // 5 ns later.
    always_ff @(posedge clk200 or negedge rst200_n) begin
        if (!rst200_n) begin
            first       <= '0;
            first_early <= '0;
            first_late  <= '0;
            pair_d0     <= '0;
            pair_d1     <= '0;
            pair_e0     <= '0;
            pair_e1     <= '0;
            pair_s      <= '0;
            pair_early  <= '0;
            pair_late   <= '0;
        end else if (!clk100_phase) begin
            first       <= capture;
            first_early <= half_early;
            first_late  <= half_late;
        end else begin
            pair_d0    <= {capture[3:0],   first[3:0]};
            pair_d1    <= {capture[7:4],   first[7:4]};
            pair_e0    <= {capture[11:8],  first[11:8]};
            pair_e1    <= {capture[15:12], first[15:12]};
            pair_s     <= {capture[19:16], first[19:16]};
            pair_early <= {1'b0, first_early} + {1'b0, half_early};
            pair_late  <= {1'b0, first_late} + {1'b0, half_late};
        end
    end

endmodule
