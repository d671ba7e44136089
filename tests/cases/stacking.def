VERSION 5.8 ;
DESIGN stacking ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 40000 40000 ) ;
COMPONENTS 5 ;
    - u_low pos_lsup_xc_1 + PLACED ( 9600 11340 ) N ;
    - u_high pos_lsup_xc_1 + PLACED ( 9600 18900 ) FS ;
    - u_inv sg13g2_inv_1 + SOURCE NETLIST + PLACED ( 20160 11340 ) N ;
    - FILLER_DH_0 pos_fill_dh + PLACED ( 18720 11340 ) N ;
    - TAP_0 pos_fill_dh
      + FIRM ( 18720 18900 ) FS ;
END COMPONENTS
END DESIGN
