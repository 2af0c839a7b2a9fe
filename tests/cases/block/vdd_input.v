// test input of tests/block_flow.test: a block input named VDD, as a supply net is
module rb_block (a, VDD, y);
    input a;
    input VDD;
    output y;
    rb_nand2_1 gate (.A(a), .B(VDD), .Y(y));
endmodule
