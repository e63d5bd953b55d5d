// t__tap_1: well ties, no logic
`timescale 1ns / 1ps
module t__tap_1 ();
endmodule
