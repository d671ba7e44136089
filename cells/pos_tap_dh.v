// ============================================================================
// pos_tap_dh.v  double-height tap and row end, no logic
// ============================================================================
`timescale 1ns / 1ps
`celldefine
module pos_tap_dh ();
endmodule
`endcelldefine
