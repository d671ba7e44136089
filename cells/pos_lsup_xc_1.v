// ============================================================================
// pos_lsup_xc_1.v  functional model, X = A in the VDDH domain
// ============================================================================
`timescale 1ns / 1ps
`celldefine
module pos_lsup_xc_1 (A, X);
    input  A;
    output X;

    buf (X, A);
endmodule
`endcelldefine
