// test input of tests/block_flow.test: a cell that rowbase's LEF lacks
module rb_block (in0, out0);
    input in0;
    output out0;
    rb_nand9_1 gate (.A(in0), .Y(out0));
endmodule
