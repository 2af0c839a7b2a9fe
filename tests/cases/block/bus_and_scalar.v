// test input of tests/block_flow.test: inputs a[0] and a_0, whose antenna cells would share a name
module rb_block (a, a_0, y);
    input [1:0] a;
    input a_0;
    output y;
    rb_aoi21_1 gate (.A1(a[0]), .A2(a[1]), .B(a_0), .Y(y));
endmodule
