// test input of tests/block_flow.test: a block input named VDD on the kit's cells
module rb_block (a, VDD, y);
    input a;
    input VDD;
    output y;
    sg13g2_nand2_1 gate (.A(a), .B(VDD), .Y(y));
endmodule
