// Inversions only, for a library that holds just an inverter.
module inverters (
    input  wire [3:0] a,
    output wire [3:0] y
);
    assign y = ~a;
endmodule
