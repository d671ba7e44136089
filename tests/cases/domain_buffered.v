// ============================================================================
// domain_buffered.v  kit port buffer after a level-up shifter
// ============================================================================
module slice (clk,
    rst_n,
    d,
    out_h);
 input clk;
 input rst_n;
 input d;
 output out_h;

 wire q;
 wire x;

 sg13g2_dfrbpq_1 \count.q$_DFF_PN0_  (.RESET_B(rst_n),
    .D(d),
    .Q(q),
    .CLK(clk));
 pos_lsup_xc_1 shift (.A(q),
    .X(x));
 sg13g2_buf_1 output1 (.A(x),
    .X(out_h));
endmodule
