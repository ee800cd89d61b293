// ---------------------------------------------------------------------------
// register.v    one flip-flop that a gate library cannot map
// ---------------------------------------------------------------------------

module register (
    input  wire clock,
    input  wire data,
    output reg  stored
);

    always @(posedge clock)
        stored <= ~data;

endmodule
