// Generated from the Liberty lib/plexbit_tt_1p20V_25C.lib by python3 -m plexbit.specify lib/plexbit_tt_1p20V_25C.lib cells verilog; edit cells/px_bit_1.v instead
// Each specify value is the middle entry of its Liberty table (the lower middle where an axis
// has an even count), the largest where several timing groups give one value. Index points:
//   delays: input_net_transition 0.3294 ns, total_output_net_capacitance 0.004 pf
//   setup and hold: constrained_pin_transition 0.3294 ns, related_pin_transition 0.3294 ns
//   widths: constrained_pin_transition 0.3294 ns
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

  specify
    (D => QB) = (0.170668, 0.183161);
    (posedge WL => (QB : D)) = (0.162648, 0.198758);
    $setuphold(negedge WL, posedge D, 0.292855, -0.259492);
    $setuphold(negedge WL, negedge D, 0.281734, -0.259492);
    $width(posedge WL, 0.242367);
  endspecify
endmodule
`endcelldefine
