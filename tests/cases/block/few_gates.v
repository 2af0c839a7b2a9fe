// test input of tests/block_flow.test: three gates on rowbase, a block too small for the Metal4 straps at 70%
module rb_block (a, b, c, y, z);
    input a;
    input b;
    input c;
    output y;
    output z;
    wire n1;
    rb_nand2_1 first (.A(a), .B(b), .Y(n1));
    rb_inv_1 second (.A(n1), .Y(y));
    rb_aoi21_1 third (.A1(a), .A2(b), .B(c), .Y(z));
endmodule
