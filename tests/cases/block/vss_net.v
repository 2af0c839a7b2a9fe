// test input of tests/block_flow.test: an internal net named VSS, as a supply net is
module rb_block (a, b, y);
    input a;
    input b;
    output y;
    wire VSS;
    rb_nand2_1 first (.A(a), .B(b), .Y(VSS));
    rb_inv_1 second (.A(VSS), .Y(y));
endmodule
