// 8-bit ripple adder: a test case of tests/design.test, eight full_adder instances

module adder8 (a, b, carry_in, sum, carry_out);
    input [7:0] a;
    input [7:0] b;
    input carry_in;
    output [7:0] sum;
    output carry_out;

    wire [8:0] carry;

    assign carry[0] = carry_in;
    assign carry_out = carry[8];

    // one full adder a bit, the carry rippling upwards
    genvar bit;
    generate
        for (bit = 0; bit < 8; bit = bit + 1) begin : stage
            full_adder adder (.a(a[bit]), .b(b[bit]), .carry_in(carry[bit]), .sum(sum[bit]), .carry_out(carry[bit + 1]));
        end
    endgenerate
endmodule
