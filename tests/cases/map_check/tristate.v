// A tri-state output, which synthesis drives with plain logic, so the proof fails
module tristate (
    input  wire a,
    input  wire enable,
    output wire y
);
    assign y = enable ? ~a : 1'bz;
endmodule
