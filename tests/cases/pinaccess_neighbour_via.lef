# ============================================================================
# pinaccess_neighbour_via.lef  pins beside the Via1 of another pin
# ============================================================================

VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pa_neighbour_via
  CLASS CORE ;
  FOREIGN pa_neighbour_via 0 0 ;
  ORIGIN 0 0 ;
  SIZE 3.840 BY 3.780 ;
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
  PIN N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.780 0.695 0.990 0.985 ;
      LAYER Via1 ;
        RECT 0.790 0.745 0.980 0.935 ;
    END
  END N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.815 0.695 2.025 1.405 ;
    END
  END B
  PIN M
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.225 0.695 2.435 0.985 ;
      LAYER Via1 ;
        RECT 2.235 0.745 2.425 0.935 ;
    END
  END M
  PIN OWN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.255 0.695 3.465 1.405 ;
      LAYER Via1 ;
        RECT 3.265 0.745 3.455 0.935 ;
    END
  END OWN
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 3.840 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 3.840 0.220 ;
    END
  END VSS
END pa_neighbour_via

END LIBRARY
