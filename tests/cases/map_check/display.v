// An inverter with a $display, which leaves a $print cell that no library maps
module display (
    input  wire a,
    output wire y
);
    assign y = ~a;
    always @*
        if (a)
            $display("a is high");
endmodule
