// Generated from the Liberty lib/plexbit_tt_1p20V_25C.lib by python3 -m plexbit.specify lib/plexbit_tt_1p20V_25C.lib cells verilog; edit cells/px_rdrv_1.v instead
// Each specify value is the middle entry of its Liberty table (the lower middle where an axis
// has an even count), the largest where several timing groups give one value. Index points:
//   delays: input_net_transition 0.3294 ns, total_output_net_capacitance 0.016 pf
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

  specify
    (A => Z) = (0.209349, 0.208815);
    (posedge RE => (Z : RE)) = (0.207466, 0.201495);
    (negedge RE => (Z : RE)) = (0.070921, 0.086429);
  endspecify
endmodule
`endcelldefine
