// Generated from the Liberty lib/plexbit_tt_1p20V_25C.lib by python3 -m plexbit.specify lib/plexbit_tt_1p20V_25C.lib cells verilog; edit cells/px_wld_2.v instead
// Each specify value is the middle entry of its Liberty table (the lower middle where an axis
// has an even count), the largest where several timing groups give one value. Index points:
//   delays: input_net_transition 0.3294 ns, total_output_net_capacitance 0.008 pf
// px_wld_2: wordline driver, WL = A and WL_B = !A
`timescale 1ns/1ps
`celldefine
module px_wld_2 (A, WL, WL_B);
  input A;
  output WL;
  output WL_B;

  buf (WL, A);
  not (WL_B, A);

  specify
    (A => WL) = (0.163624, 0.172976);
    (A => WL_B) = (0.124827, 0.112186);
  endspecify
endmodule
`endcelldefine
