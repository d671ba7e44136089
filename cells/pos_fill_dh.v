// ============================================================================
// pos_fill_dh.v  double-height filler, no logic
// ============================================================================
`timescale 1ns / 1ps
`celldefine
module pos_fill_dh ();
endmodule
`endcelldefine
