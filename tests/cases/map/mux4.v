// Four to one multiplexer
module mux4 (
    input  wire [3:0] d,
    input  wire [1:0] s,
    output wire       y
);
    assign y = d[s];
endmodule
