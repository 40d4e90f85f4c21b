// Majority of three and of five inputs
module majority (
    input  wire [4:0] v,
    output wire       m3,
    output wire       m5
);
    assign m3 = (v[0] & v[1]) | (v[1] & v[2]) | (v[0] & v[2]);
    assign m5 = (v[0] + v[1] + v[2] + v[3] + v[4]) >= 3'd3;
endmodule
