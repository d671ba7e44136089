# ============================================================================
# pinaccess_obstruction.lef  Metal2 and Via1 obstructions beside pins
# ============================================================================

VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pa_obstruction
  CLASS CORE ;
  FOREIGN pa_obstruction 0 0 ;
  ORIGIN 0 0 ;
  SIZE 9.600 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.375 0.695 0.585 1.405 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.815 0.695 2.025 1.405 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.255 0.695 3.465 1.405 ;
    END
  END C
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.695 0.695 4.905 1.405 ;
    END
  END D
  PIN E
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.135 0.695 6.345 1.405 ;
    END
  END E
  PIN F
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.575 0.695 7.785 1.405 ;
    END
  END F
  PIN G
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 8.535 0.695 8.745 1.405 ;
      LAYER Metal2 ;
        RECT 7.985 1.190 8.740 1.900 ;
    END
  END G
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 9.600 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 9.600 0.220 ;
    END
  END VSS
  OBS
    LAYER Metal2 ;
      RECT 0.790 0.500 0.990 1.600 ;
      RECT 2.225 0.500 2.425 1.600 ;
      RECT 3.260 1.400 3.460 1.600 ;
    LAYER Via1 ;
      RECT 5.115 0.745 5.305 0.935 ;
      RECT 6.550 0.745 6.740 0.935 ;
  END
END pa_obstruction

END LIBRARY
