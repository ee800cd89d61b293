// ---------------------------------------------------------------------------
// latch_stage.v    register path with a latch, which the sample cannot map
// ---------------------------------------------------------------------------

module latch_stage (
    input  wire clk,
    input  wire rst_n,
    input  wire d,
    input  wire open,
    output reg  q
);

    reg held;
    reg passed;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            held <= 1'b0;
            q    <= 1'b0;
        end else begin
            held <= d;
            q    <= !passed;
        end
    end

    always @* begin
        if (open)
            passed = held;
    end

endmodule
