VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pos_lsup_xc_1
  CLASS CORE ;
  FOREIGN pos_lsup_xc_1 0 0 ;
  ORIGIN 0 0 ;
  SIZE 9.600 BY 7.560 ;
  SYMMETRY X Y ;
  SITE PosSiteDH ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.375 1.115 0.585 1.825 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        POLYGON 6.640 4.270 6.640 4.475 6.615 4.475 6.615 6.445 6.640 6.445 6.640 6.670 6.850 6.670 6.850 4.270 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        POLYGON 0.175 2.420 0.175 3.560 0.000 3.560 0.000 4.000 9.600 4.000 9.600 3.560 0.335 3.560 0.335 2.420 ;
    END
  END VDD
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 2.840 9.600 3.040 ;
        RECT 0.000 4.520 9.600 4.720 ;
    END
  END VDDH
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        POLYGON 0.000 -0.220 0.000 0.220 0.175 0.220 0.175 0.860 0.335 0.860 0.335 0.220 3.945 0.220 3.945 1.740 4.105 1.740 4.105 0.220 5.605 0.220 5.605 1.740 5.765 1.740 5.765 0.220 9.600 0.220 9.600 -0.220 ;
        POLYGON 3.665 5.820 3.665 7.340 0.000 7.340 0.000 7.780 9.600 7.780 9.600 7.340 5.995 7.340 5.995 6.410 5.835 6.410 5.835 7.340 5.485 7.340 5.485 5.820 5.325 5.820 5.325 7.340 3.825 7.340 3.825 5.820 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      POLYGON 0.685 0.600 0.685 0.860 0.765 0.860 0.765 2.420 0.685 2.420 0.685 3.020 0.925 3.020 0.925 2.680 1.265 2.680 1.265 2.420 0.925 2.420 0.925 0.600 ;
      POLYGON 4.775 0.800 4.775 3.290 5.270 3.290 5.270 3.330 6.460 3.330 6.460 3.170 5.480 3.170 5.480 3.030 4.935 3.030 4.935 0.800 ;
      RECT 3.720 2.875 3.930 3.305 ;
      POLYGON 3.690 4.255 3.690 4.320 3.665 4.320 3.665 4.480 3.690 4.480 3.690 4.685 3.900 4.685 3.900 4.480 3.925 4.480 3.925 4.320 3.900 4.320 3.900 4.255 ;
      RECT 5.810 4.255 6.020 4.685 ;
      POLYGON 4.260 4.270 4.260 4.530 4.495 4.530 4.495 6.760 4.655 6.760 4.655 4.530 4.965 4.530 4.965 4.270 ;
    LAYER Metal2 ;
      RECT 3.725 2.690 3.925 3.410 ;
      RECT 3.695 4.150 3.895 4.870 ;
      RECT 5.815 4.150 6.015 4.870 ;
  END
END pos_lsup_xc_1

END LIBRARY
