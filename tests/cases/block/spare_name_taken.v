// test input of tests/block_flow.test: a netlist instance with the name the flow gives a spare
module rb_block (in0, out0);
    input in0;
    output out0;
    rb_inv_1 spare_rb_inv_1 (.A(in0), .Y(out0));
endmodule
