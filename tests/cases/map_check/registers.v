// A register, which no rule maps until sdfxbp_1 is built
module registers (
    input  wire clk,
    input  wire d,
    output reg  q
);
    always @(posedge clk)
        q <= d;
endmodule
