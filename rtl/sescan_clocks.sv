// ============================================================================
// sescan_clocks.sv               Word clock divider and reset synchronisers
// ============================================================================
module sescan_clocks (
    input  logic clk200,
    input  logic rst_n,
    output logic clk100,
    output logic clk100_phase,
    output logic rst200_n,
    output logic rst100_n
);

    logic [1:0] sync200;
    logic [1:0] sync100;

    // ------------------------------------------------------------------------
    // Reset release, one synchroniser per domain
    // ------------------------------------------------------------------------
    always_ff @(posedge clk200 or negedge rst_n) begin
        if (!rst_n) sync200 <= 2'b00;
        else        sync200 <= {sync200[0], 1'b1};
    end

    assign rst200_n = sync200[1];

    // Cleared from the clk200 side, so that a reset held low from power-up
    // without an edge on rst_n still reaches this domain at the first clk200
    // edge, before clk100 starts.
    always_ff @(posedge clk100 or negedge rst200_n) begin
        if (!rst200_n) sync100 <= 2'b00;
        else           sync100 <= {sync100[0], 1'b1};
    end

    assign rst100_n = sync100[1];

    // ------------------------------------------------------------------------
    // Divide by two
    // ------------------------------------------------------------------------
    // The divider is held low through reset, so clk100 is known and the
    // clk100 synchroniser above only releases after two of its edges. A twin
    // of the divider gives the clk200 logic the phase of clk100, so that the
    // clock net itself drives only clock pins.
    always_ff @(posedge clk200 or negedge rst200_n) begin
        if (!rst200_n) begin
            clk100       <= 1'b0;
            clk100_phase <= 1'b0;
        end else begin
            clk100       <= ~clk100;
            clk100_phase <= ~clk100_phase;
        end
    end

endmodule
