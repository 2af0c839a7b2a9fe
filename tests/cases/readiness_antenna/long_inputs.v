// Inputs a, b and d run a long way to their gates, and c stays short
module long_inputs (a, b, c, d, y1, y2, y3, y4, y5, y6);
    input a, b, c, d;
    output y1, y2, y3, y4, y5, y6;

    rb_inv_1 far_a1 (.A(a), .Y(y1));
    rb_inv_1 far_a2 (.A(a), .Y(y2));
    rb_inv_1 far_b (.A(b), .Y(y3));
    rb_inv_1 near_c (.A(c), .Y(y4));
    rb_inv_1 d_high (.A(d), .Y(y5));
    rb_inv_1 d_low (.A(d), .Y(y6));
endmodule
