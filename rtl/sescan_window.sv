// ============================================================================
// sescan_window.sv               Count window length from its log2 setting
// ============================================================================
module sescan_window (
    input  logic        clk100,
    input  logic        rst100_n,
    input  logic [3:0]  log2,
    output logic [12:0] words,
    output logic [12:0] last
);

    // Registered, so that the decode of a setting stays out of the counters'
    // compare paths. A new setting takes one word clock to apply.
    always_ff @(posedge clk100 or negedge rst100_n) begin
        if (!rst100_n) begin
            words <= 13'd1;
            last  <= '0;
        end else begin
            words <= 13'd1 << (log2 > 4'd12 ? 4'd12 : log2);
            last  <= (13'd1 << (log2 > 4'd12 ? 4'd12 : log2)) - 13'd1;
        end
    end

endmodule
