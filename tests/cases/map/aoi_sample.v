// And-or-invert sample logic that an inverter and an a221oi can build on their own.
module aoi221 (
    input  wire a1,
    input  wire a2,
    input  wire b1,
    input  wire b2,
    input  wire c1,
    output wire y
);
    assign y = ~((a1 & a2) | (b1 & b2) | c1);
endmodule

module aoi_sample (
    input  wire a,
    input  wire b,
    input  wire c,
    input  wire d,
    input  wire e,
    input  wire f,
    input  wire g,
    input  wire h,
    input  wire i,
    input  wire j,
    output wire y_aoi,
    output wire y_ao,
    output wire y_nested,
    output wire y_not
);
    wire second_y;

    aoi221 first (.a1(a), .a2(b), .b1(c), .b2(d), .c1(e), .y(y_aoi));
    aoi221 second (.a1(f), .a2(g), .b1(h), .b2(i), .c1(j), .y(second_y));

    assign y_ao = ~second_y;
    assign y_nested = ~((y_aoi & f) | (g & h) | ~i);
    assign y_not = ~j;
endmodule
