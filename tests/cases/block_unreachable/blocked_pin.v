// test input of tests/block_unreachable.test: one rb_test_blocked between a block input and output
module rb_block (in0, out0);
    input in0;
    output out0;
    rb_test_blocked gate (.A(in0), .Y(out0));
endmodule
