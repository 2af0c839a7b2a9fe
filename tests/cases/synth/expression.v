// expression: a test case of tests/synth.test; an AND written as an expression, as write_verilog gives an unmapped gate
module rb_block (a, b, eq, gt, lt, parity_a, parity_b);
    input [7:0] a;
    input [7:0] b;
    output eq;
    output gt;
    output lt;
    output parity_a;
    output parity_b;

    assign eq = a[0] & b[0];
    rb_inv_1 g1 (.A(a[1]), .Y(gt));
    rb_nand2_1 g2 (.A(a[2]), .B(b[2]), .Y(lt));
    rb_inv_1 g3 (.A(a[3]), .Y(parity_a));
    rb_inv_1 g4 (.A(b[3]), .Y(parity_b));
endmodule
