# ============================================================================
# poshcells_site.lef  double-height core site
# ============================================================================

VERSION 5.8 ;

UNITS
  DATABASE MICRONS 1000 ;
END UNITS

SITE PosSiteDH
  CLASS CORE ;
  SYMMETRY X Y ;
  SIZE 0.48 BY 7.56 ;
END PosSiteDH

END LIBRARY
