// ============================================================================
// sescan_trim_decode.sv          Slicer trim code to active-low enables
// ============================================================================
module sescan_trim_decode (
    input  logic       negative,
    input  logic [5:0] magnitude,
    output logic [6:0] tp_n,
    output logic [6:0] tn_n
);

    logic [6:0] enable;

    // binary lines 0 to 3, thermometer of the upper two bits on lines 4 to 6
    assign enable[3:0] = magnitude[3:0];
    assign enable[4]   = |magnitude[5:4];
    assign enable[5]   = magnitude[5];
    assign enable[6]   = &magnitude[5:4];

    assign tp_n = negative ? 7'h7f : ~enable;
    assign tn_n = negative ? ~enable : 7'h7f;

endmodule
