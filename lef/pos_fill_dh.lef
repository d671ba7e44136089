VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pos_fill_dh
  CLASS CORE ;
  FOREIGN pos_fill_dh 0 0 ;
  ORIGIN 0 0 ;
  SIZE 0.960 BY 7.560 ;
  SYMMETRY X Y ;
  SITE PosSiteDH ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 0.960 4.000 ;
    END
  END VDD
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 2.840 0.960 3.040 ;
        RECT 0.000 4.520 0.960 4.720 ;
    END
  END VDDH
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 0.960 0.220 ;
        RECT 0.000 7.340 0.960 7.780 ;
    END
  END VSS
END pos_fill_dh

END LIBRARY
