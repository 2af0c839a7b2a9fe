// rb_nand2_1 cut off inside its assign, a case for tests/gates.test
`timescale 1ns/1ps

module rb_nand2_1 (A, B, Y);
  input A;
  input B;
  output Y;

  assign Y = ~(A &
