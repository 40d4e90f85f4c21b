// An instance of a cell that the library does not hold
(* blackbox *)
module sky130_fd_sc_hd__xor2_1 (
    input  wire A,
    input  wire B,
    output wire X
);
endmodule

module unknown_cell (
    input  wire a,
    input  wire b,
    output wire y
);
    wire x;
    sky130_fd_sc_hd__xor2_1 gate (.A(a), .B(b), .X(x));
    assign y = ~x;
endmodule
