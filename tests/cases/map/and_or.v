// AND-OR terms of the a21o shape and a wider one
module and_or (
    input  wire a1,
    input  wire a2,
    input  wire b1,
    input  wire c1,
    input  wire c2,
    output wire x,
    output wire w
);
    assign x = (a1 & a2) | b1;
    assign w = (a1 & a2) | (c1 & c2) | b1;
endmodule
