// ============================================================================
// domain_hier.v  hierarchy, buses, escaped names and an assign
// ============================================================================
module block (clk,
    rst_n,
    d,
    hit_h,
    \cfg[1] ,
    out_h,
    hit,
    spare);
 input clk;
 input rst_n;
 input [1:0] d;
 input hit_h;
 input \cfg[1] ;
 output [1:0] out_h;
 output hit;
 output spare;

 wire [1:0] q;
 wire hit_l;
 wire tie;

 \row_2_x  row (.D({d[1],
    d[0]}),
    .Q({q[1],
    q[0]}),
    .CLK(clk),
    .RESET_B(rst_n),
    .SET_B(tie));
 pos_lsup_xc_1 \up[0]  (.A(q[0]),
    .X(out_h[0]));
 pos_lsup_xc_1 \up[1]  (.X(out_h[1]),
    .A(q[1]));
 pos_lsdn_1 down (.A(hit_h),
    .X(hit_l));
 sg13g2_buf_1 hold (.A(hit_l),
    .X(hit));
 sg13g2_tiehi tie_cell (.L_HI(tie));
 assign spare = \cfg[1] ;
endmodule
module \row_2_x  (D,
    Q,
    CLK,
    RESET_B,
    SET_B);
 input [1:0] D;
 output [1:0] Q;
 input CLK;
 input RESET_B;
 input SET_B;

 wire \b[1].q ;

 sg13g2_dfrbpq_1 \bit[0]$_DFF_PN0_  (.RESET_B(RESET_B),
    .D(D[0]),
    .Q(Q[0]),
    .CLK(CLK));
 sg13g2_dfrbpq_1 \bit[1]$_DFF_PN0_  (.RESET_B(SET_B),
    .D(D[1]),
    .Q(\b[1].q ),
    .CLK(CLK));
 assign Q[1] = \b[1].q ;
endmodule
