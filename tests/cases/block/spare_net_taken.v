// test input of tests/block_flow.test: a netlist net with the name the flow gives a spare's tie net
module rb_block (in0, out0);
    input in0;
    output out0;
    wire spare_rb_inv_1_tie;
    rb_inv_1 first (.A(in0), .Y(spare_rb_inv_1_tie));
    rb_inv_1 second (.A(spare_rb_inv_1_tie), .Y(out0));
endmodule
