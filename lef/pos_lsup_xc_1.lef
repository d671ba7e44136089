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
        RECT 6.615 4.270 6.825 6.760 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        POLYGON 0.255 2.420 0.255 3.560 0.000 3.560 0.000 4.000 9.600 4.000 9.600 3.560 0.415 3.560 0.415 2.420 ;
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
        POLYGON 0.000 -0.220 0.000 0.220 0.255 0.220 0.255 0.860 0.415 0.860 0.415 0.220 4.120 0.220 4.120 1.740 4.280 1.740 4.280 0.220 5.780 0.220 5.780 1.740 5.940 1.740 5.940 0.220 9.600 0.220 9.600 -0.220 ;
        POLYGON 3.640 5.820 3.640 7.340 0.000 7.340 0.000 7.780 9.600 7.780 9.600 7.340 5.970 7.340 5.970 5.820 5.810 5.820 5.810 7.340 5.460 7.340 5.460 5.820 5.300 5.820 5.300 7.340 3.800 7.340 3.800 5.820 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      POLYGON 0.765 0.600 0.765 3.020 0.925 3.020 0.925 2.680 1.345 2.680 1.345 2.420 0.925 2.420 0.925 0.600 ;
      POLYGON 4.950 0.800 4.950 3.290 5.605 3.290 5.605 2.920 6.435 2.920 6.435 2.660 5.345 2.660 5.345 3.030 5.110 3.030 5.110 0.800 ;
      RECT 4.095 2.875 4.305 3.305 ;
      POLYGON 4.010 4.255 4.010 4.320 3.985 4.320 3.985 4.480 4.010 4.480 4.010 4.685 4.220 4.685 4.220 4.480 4.245 4.480 4.245 4.320 4.220 4.320 4.220 4.255 ;
      RECT 5.785 4.255 5.995 4.685 ;
      POLYGON 4.470 4.270 4.470 6.760 4.630 6.760 4.630 4.530 5.140 4.530 5.140 4.270 ;
    LAYER Metal2 ;
      RECT 4.100 2.690 4.300 3.410 ;
      RECT 4.015 4.150 4.215 4.870 ;
      RECT 5.790 4.150 5.990 4.870 ;
  END
END pos_lsup_xc_1

END LIBRARY
