# stacking.lef  two double-height cells and one kit-height cell for tests/test_stacking.py

VERSION 5.8 ;

MACRO pos_lsup_xc_1
  CLASS CORE ;
  SIZE 9.120 BY 7.560 ;
  SITE PosSiteDH ;
END pos_lsup_xc_1

MACRO pos_fill_dh
  CLASS CORE ;
  SIZE 0.960 BY 7.560 ;
  SITE PosSiteDH ;
END pos_fill_dh

MACRO sg13g2_inv_1
  CLASS CORE ;
  SIZE 1.440 BY 3.780 ;
  SITE CoreSite ;
END sg13g2_inv_1

END LIBRARY
