// ============================================================================
// domain_down.v  hit input through a down shifter into a flop
// ============================================================================
module slice (clk,
    rst_n,
    hit_h,
    hit);
 input clk;
 input rst_n;
 input hit_h;
 output hit;

 wire hit_l;

 pos_lsdn_1 down (.A(hit_h),
    .X(hit_l));
 sg13g2_dfrbpq_1 \hit$_DFF_PN0_  (.RESET_B(rst_n),
    .D(hit_l),
    .Q(hit),
    .CLK(clk));
endmodule
