// ---------------------------------------------------------------------------
// parity_mux.v    parity and multiplexer for ring-cell mapping
// ---------------------------------------------------------------------------

module parity_mux (
    input  wire a,
    input  wire b,
    input  wire c,
    input  wire select,
    output wire parity,
    output wire chosen,
    output wire majority
);

    assign parity   = a ^ b ^ c;
    assign chosen   = select ? b : a;
    assign majority = (a & b) | (b & c) | (a & c);

endmodule
