// otl12t__inv_1: Y = !A
`timescale 1ns / 1ps
module otl12t__inv_1 (Y, A);
  output Y;
  input A;
  assign Y = ~A;
endmodule
