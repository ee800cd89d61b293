// ---------------------------------------------------------------------------
// reset_register.v    two flip-flops with an active-low reset
// ---------------------------------------------------------------------------

module reset_register (
    input  wire       clock,
    input  wire       reset_n,
    input  wire [1:0] data,
    output reg  [1:0] stored
);

    always @(posedge clock or negedge reset_n)
        if (!reset_n)
            stored <= 2'b00;
        else
            stored <= data ^ stored;

endmodule
