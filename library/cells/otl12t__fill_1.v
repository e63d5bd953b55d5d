// otl12t__fill_1: fill, no logic
`timescale 1ns / 1ps
module otl12t__fill_1 ();
endmodule
