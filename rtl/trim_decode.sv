// Trim code decoder

module trim_decode (
    input  logic [5:0] code,
    output logic [7:0] sel_hi,
    output logic [7:0] sel_lo
);

    // Tap group on sel_hi, column within the group on sel_lo
    assign sel_hi = 8'b1 << code[5:3];
    assign sel_lo = 8'b1 << code[2:0];

endmodule
