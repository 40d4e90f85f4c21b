// Two levels of NAND on four inputs
module nand4 (
    input  wire a,
    input  wire b,
    input  wire c,
    input  wire d,
    output wire y,
    output wire z
);
    assign y = ~(~(a & b) & ~(c & d));
    assign z = ~(a & b & c);
endmodule
