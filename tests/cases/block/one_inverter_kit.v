// test input of tests/block_flow.test: one sg13g2_inv_1 between a block input and output
module rb_block (in0, out0);
    input in0;
    output out0;
    sg13g2_inv_1 gate (.A(in0), .Y(out0));
endmodule
