// ============================================================================
// sescan_pi_decode.sv            Interpolator code to thermometer and signs
// ============================================================================
module sescan_pi_decode (
    input  logic [5:0]  code,
    output logic [15:0] weight,
    output logic        sign_i,
    output logic        sign_q
);

    logic [1:0] quadrant;
    logic [3:0] step;
    logic [4:0] on_q;

    assign quadrant = code[5:4];
    assign step     = code[3:0];

    // Q weight rises through quadrants 0 and 2 and falls through 1 and 3
    assign on_q = quadrant[0] ? 5'd16 - {1'b0, step} : {1'b0, step};

    always_comb
        for (int b = 0; b < 16; b++)
            weight[b] = 5'(b) < on_q;

    assign sign_i = quadrant[0] ^ quadrant[1];
    assign sign_q = quadrant[1];

endmodule
