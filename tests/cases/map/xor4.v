// Parity of four inputs, with no XOR cell in the library
module xor4 (
    input  wire [3:0] d,
    output wire       p
);
    assign p = ^d;
endmodule
