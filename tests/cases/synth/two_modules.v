// two_modules: a test case of tests/synth.test; a second module beside rb_block
module rb_block (a, b, eq, gt, lt, parity_a, parity_b);
    input [7:0] a;
    input [7:0] b;
    output eq;
    output gt;
    output lt;
    output parity_a;
    output parity_b;

    rb_nand2_1 g0 (.A(a[0]), .B(b[0]), .Y(eq));
    rb_inv_1 g1 (.A(a[1]), .Y(gt));
    rb_nand2_1 g2 (.A(a[2]), .B(b[2]), .Y(lt));
    rb_inv_1 g3 (.A(a[3]), .Y(parity_a));
    rb_inv_1 g4 (.A(b[3]), .Y(parity_b));
endmodule

module rb_spare (y);
    output y;

    rb_tielo tie0 (.LO(y));
endmodule
