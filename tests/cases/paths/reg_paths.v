// ---------------------------------------------------------------------------
// reg_paths.v    register-to-register paths through ring-cell logic
// ---------------------------------------------------------------------------

module reg_paths (
    input  wire       clk,
    input  wire       rst_n,
    input  wire [5:0] d,
    output reg        chain,
    output reg        vote
);

    reg [5:0] held;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            held  <= 6'b0;
            chain <= 1'b0;
            vote  <= 1'b0;
        end else begin
            held  <= d;
            chain <= ((((held[0] & held[1]) | held[2]) & held[3]) | held[4]) & held[5];
            vote  <= !(held[3] | held[4]) | (held[5] & held[0]);
        end
    end

endmodule
