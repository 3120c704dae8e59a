// px_wld_2: wordline driver, WL = A and WL_B = !A
`timescale 1ns/1ps
`celldefine
module px_wld_2 (A, WL, WL_B);
  input A;
  output WL;
  output WL_B;

  buf (WL, A);
  not (WL_B, A);
endmodule
`endcelldefine
