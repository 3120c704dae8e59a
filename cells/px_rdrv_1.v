// px_rdrv_1: three-state read-port driver, Z = !A while RE = 1, high impedance while RE = 0
// RE_B is the complement of RE (the legal pair of the sign-off configuration); the model
// follows RE alone.
`timescale 1ns/1ps
`celldefine
module px_rdrv_1 (A, RE, RE_B, Z);
  input A;
  input RE;
  input RE_B;
  output Z;

  notif1 (Z, A, RE);
endmodule
`endcelldefine
