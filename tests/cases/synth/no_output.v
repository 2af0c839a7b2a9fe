// no_output: a test case of tests/synth.test; inputs that drive nothing
module rb_block (a, b);
    input [7:0] a;
    input [7:0] b;
endmodule
