// t__xor2_1: Y = A ^ B
`timescale 1ns / 1ps
module t__xor2_1 (Y, A, B);
  output Y;
  input A;
  input B;
  assign Y = A ^ B;
endmodule
