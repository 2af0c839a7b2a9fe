// no_input: a test case of tests/synth.test; outputs held at constants, with no input
module rb_block (one, zero);
    output one;
    output zero;

    assign one = 1'b1;
    assign zero = 1'b0;
endmodule
