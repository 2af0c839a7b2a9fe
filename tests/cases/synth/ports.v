// ports: a test case of tests/synth.test; single-bit and multi-bit inputs and outputs, one range ascending
module mixed (select, a, b, sum, any, none);
    input select;
    input [3:0] a;
    input [0:2] b;
    output [4:0] sum;
    output any;
    output none;

    assign sum = select ? a + b : a - b;
    assign any = |{a, b};
    assign none = ~any;
endmodule
