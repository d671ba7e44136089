# ============================================================================
# pinaccess_garbled.lef  a pin holding a statement LEF does not know
# ============================================================================

VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pa_garbled
  CLASS CORE ;
  FOREIGN pa_garbled 0 0 ;
  ORIGIN 0 0 ;
  SIZE 0.960 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    WIRE 0.100 0.200 ;
    PORT
      LAYER Metal1 ;
        RECT 0.375 0.695 0.585 1.405 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 0.960 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 0.960 0.220 ;
    END
  END VSS
END pa_garbled

END LIBRARY
