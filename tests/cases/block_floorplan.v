// ============================================================================
// block_floorplan.v  one shifter for the block's floorplan scripts
// ============================================================================
module block_floorplan (input a, output x);
    pos_lsup_xc_1 shift (.A(a), .X(x));
endmodule
