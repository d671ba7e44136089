# ============================================================================
# pinaccess_target.lef  cells at and just under the 90% target
# ============================================================================

VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pa_at_target
  CLASS CORE ;
  FOREIGN pa_at_target 0 0 ;
  ORIGIN 0 0 ;
  SIZE 10.080 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN P01
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.375 0.695 0.585 1.405 ;
    END
  END P01
  PIN P02
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.855 0.695 1.065 1.405 ;
    END
  END P02
  PIN P03
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.335 0.695 1.545 1.405 ;
    END
  END P03
  PIN P04
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.815 0.695 2.025 1.405 ;
    END
  END P04
  PIN P05
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.295 0.695 2.505 1.405 ;
    END
  END P05
  PIN P06
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.775 0.695 2.985 1.405 ;
    END
  END P06
  PIN P07
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.255 0.695 3.465 1.405 ;
    END
  END P07
  PIN P08
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.735 0.695 3.945 1.405 ;
    END
  END P08
  PIN P09
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.215 0.695 4.425 1.405 ;
    END
  END P09
  PIN P10
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.695 0.695 4.905 1.405 ;
    END
  END P10
  PIN P11
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.175 0.695 5.385 1.405 ;
    END
  END P11
  PIN P12
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.655 0.695 5.865 1.405 ;
    END
  END P12
  PIN P13
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.135 0.695 6.345 1.405 ;
    END
  END P13
  PIN P14
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.615 0.695 6.825 1.405 ;
    END
  END P14
  PIN P15
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.095 0.695 7.305 1.405 ;
    END
  END P15
  PIN P16
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.575 0.695 7.785 1.405 ;
    END
  END P16
  PIN P17
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 8.055 0.695 8.265 1.405 ;
    END
  END P17
  PIN P18
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 8.535 0.695 8.745 1.405 ;
    END
  END P18
  PIN P19
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 9.015 0.695 9.225 0.985 ;
    END
  END P19
  PIN P20
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 9.495 0.695 9.705 0.985 ;
    END
  END P20
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 10.080 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 10.080 0.220 ;
    END
  END VSS
END pa_at_target

MACRO pa_under_target
  CLASS CORE ;
  FOREIGN pa_under_target 0 0 ;
  ORIGIN 0 0 ;
  SIZE 9.600 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN P01
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.375 0.695 0.585 1.405 ;
    END
  END P01
  PIN P02
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.855 0.695 1.065 1.405 ;
    END
  END P02
  PIN P03
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.335 0.695 1.545 1.405 ;
    END
  END P03
  PIN P04
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.815 0.695 2.025 1.405 ;
    END
  END P04
  PIN P05
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.295 0.695 2.505 1.405 ;
    END
  END P05
  PIN P06
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.775 0.695 2.985 1.405 ;
    END
  END P06
  PIN P07
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.255 0.695 3.465 1.405 ;
    END
  END P07
  PIN P08
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.735 0.695 3.945 1.405 ;
    END
  END P08
  PIN P09
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.215 0.695 4.425 1.405 ;
    END
  END P09
  PIN P10
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.695 0.695 4.905 1.405 ;
    END
  END P10
  PIN P11
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.175 0.695 5.385 1.405 ;
    END
  END P11
  PIN P12
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.655 0.695 5.865 1.405 ;
    END
  END P12
  PIN P13
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.135 0.695 6.345 1.405 ;
    END
  END P13
  PIN P14
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.615 0.695 6.825 1.405 ;
    END
  END P14
  PIN P15
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.095 0.695 7.305 1.405 ;
    END
  END P15
  PIN P16
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.575 0.695 7.785 1.405 ;
    END
  END P16
  PIN P17
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 8.055 0.695 8.265 1.405 ;
    END
  END P17
  PIN P18
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 8.535 0.695 8.745 0.985 ;
    END
  END P18
  PIN P19
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 9.015 0.695 9.225 0.985 ;
    END
  END P19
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
END pa_under_target

MACRO pa_supply_only
  CLASS CORE ;
  FOREIGN pa_supply_only 0 0 ;
  ORIGIN 0 0 ;
  SIZE 0.960 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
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
END pa_supply_only

MACRO pa_counts
  CLASS CORE ;
  FOREIGN pa_counts 0 0 ;
  ORIGIN 0 0 ;
  SIZE 1.920 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN ONE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.375 0.695 0.585 0.985 ;
    END
  END ONE
  PIN TWO
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.855 0.695 1.065 1.405 ;
    END
  END TWO
  PIN THREE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.335 0.695 1.545 1.825 ;
    END
  END THREE
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 1.920 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 1.920 0.220 ;
    END
  END VSS
END pa_counts

MACRO pa_counts_reversed
  CLASS CORE ;
  FOREIGN pa_counts_reversed 0 0 ;
  ORIGIN 0 0 ;
  SIZE 1.920 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN THREE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.375 0.695 0.585 1.825 ;
    END
  END THREE
  PIN TWO
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.855 0.695 1.065 1.405 ;
    END
  END TWO
  PIN ONE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.335 0.695 1.545 0.985 ;
    END
  END ONE
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 1.920 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 1.920 0.220 ;
    END
  END VSS
END pa_counts_reversed

END LIBRARY
