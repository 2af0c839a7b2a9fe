// register: a test case of tests/synth.test; an RTL with a register, which no rowbase cell maps
module rb_block (clock, a, b, eq);
    input clock;
    input [7:0] a;
    input [7:0] b;
    output reg eq;

    always @(posedge clock)
        eq <= a == b;
endmodule
