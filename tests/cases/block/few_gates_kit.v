// test input of tests/block_flow.test: three gates on the kit's cells, a block too small for the Metal4 straps at 70%
module rb_block (a, b, c, y, z);
    input a;
    input b;
    input c;
    output y;
    output z;
    wire n1;
    sg13g2_nand2_1 first (.A(a), .B(b), .Y(n1));
    sg13g2_inv_1 second (.A(n1), .Y(y));
    sg13g2_a21oi_1 third (.A1(a), .A2(b), .B1(c), .Y(z));
endmodule
