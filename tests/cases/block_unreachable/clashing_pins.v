// test input of tests/block_unreachable.test: one rb_test_pair between two block inputs and an output
module rb_block (in0, in1, out0);
    input in0;
    input in1;
    output out0;
    rb_test_pair gate (.A(in0), .B(in1), .Y(out0));
endmodule
