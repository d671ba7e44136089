# ============================================================================
# pinaccess_fit.lef  pins just fitting or missing a Via1
# ============================================================================

VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pa_fit
  CLASS CORE ;
  FOREIGN pa_fit 0 0 ;
  ORIGIN 0 0 ;
  SIZE 4.320 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN WIDE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.375 0.695 0.585 0.985 ;
    END
  END WIDE
  PIN NARROW
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.335 0.695 1.540 0.985 ;
    END
  END NARROW
  PIN SHORT
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.295 0.695 2.505 0.980 ;
    END
  END SHORT
  PIN ACROSS
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.215 0.735 3.505 0.945 ;
    END
  END ACROSS
  PIN TWO
    DIRECTION INPUT ;
    PORT
      LAYER Metal1 ;
        RECT 0.375 1.955 0.585 2.665 ;
    END
  END TWO
  PIN ALMOST
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.335 1.955 1.545 2.660 ;
    END
  END ALMOST
  PIN SPLIT
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.295 1.955 2.505 2.100 ;
        RECT 2.295 2.100 2.505 2.665 ;
    END
  END SPLIT
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 4.320 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 4.320 0.220 ;
    END
  END VSS
END pa_fit

END LIBRARY
