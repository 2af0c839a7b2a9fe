// test input of tests/design.test: a few gates, quick to map and route on both libraries
module gates (a, b, c, y, z);
    input a;
    input b;
    input c;
    output y;
    output z;
    assign y = a & b;
    assign z = ~((a & b) | c);
endmodule
