// otl12t__gt1_1: Y = A & !B
`timescale 1ns / 1ps
module otl12t__gt1_1 (Y, A, B);
  output Y;
  input A;
  input B;
  assign Y = A & ~B;
endmodule
