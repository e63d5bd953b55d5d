// otl12t__fill_2: fill, no logic
`timescale 1ns / 1ps
module otl12t__fill_2 ();
endmodule
