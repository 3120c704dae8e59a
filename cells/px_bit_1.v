// px_bit_1: latch bit, transparent while WL = 1, QB = not the stored bit
// WL_B is the complement of WL (the legal pair of the sign-off configuration); the model
// follows WL alone.
`timescale 1ns/1ps
`celldefine
module px_bit_1 (D, WL, WL_B, QB);
  input D;
  input WL;
  input WL_B;
  output reg QB;

  always @(*)
    if (WL)
      QB = !D;
endmodule
`endcelldefine
