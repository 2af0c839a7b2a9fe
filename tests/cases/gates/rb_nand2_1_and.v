// rb_nand2_1 with an and in place of its nand, a case for tests/gates.test
`timescale 1ns/1ps

module rb_nand2_1 (A, B, Y);
  input A;
  input B;
  output Y;

  assign Y = A & B;
endmodule
