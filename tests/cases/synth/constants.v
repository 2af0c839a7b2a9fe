// constants: a test case of tests/synth.test; an RTL with two outputs held at 1 and one at 0
module rb_block (a, b, eq, one, zero);
    input [7:0] a;
    input [7:0] b;
    output eq;
    output [1:0] one;
    output zero;

    assign eq = a == b;
    assign one = 2'b11;
    assign zero = 1'b0;
endmodule
