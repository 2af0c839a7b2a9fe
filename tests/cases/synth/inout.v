// inout: a test case of tests/synth.test; a bidirectional port, which the bench can't drive
module rb_block (a, b, enable, bus, eq);
    input [7:0] a;
    input [7:0] b;
    input enable;
    inout bus;
    output eq;

    assign eq = a == b;
    assign bus = enable ? eq : 1'bz;
endmodule
