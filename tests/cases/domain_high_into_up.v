// ============================================================================
// domain_high_into_up.v  a VDDH input port into a level-up shifter
// ============================================================================
module slice (hv,
    out_h);
 input hv;
 output out_h;

 pos_lsup_xc_1 shift (.A(hv),
    .X(out_h));
endmodule
