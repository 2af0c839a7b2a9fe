// full adder: a test case of tests/design.test, one bit of adder8

module full_adder (a, b, carry_in, sum, carry_out);
    input a;
    input b;
    input carry_in;
    output sum;
    output carry_out;

    assign sum = a ^ b ^ carry_in;
    assign carry_out = (a & b) | (carry_in & (a ^ b));
endmodule
