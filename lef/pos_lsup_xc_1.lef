VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pos_lsup_xc_1
  CLASS CORE ;
  FOREIGN pos_lsup_xc_1 0 0 ;
  ORIGIN 0 0 ;
  SIZE 9.120 BY 7.560 ;
  SYMMETRY X Y ;
  SITE PosSiteDH ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    SUPPLYSENSITIVITY VDD ;
    GROUNDSENSITIVITY VSS ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 1.4735 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.855 1.115 1.065 1.825 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    SUPPLYSENSITIVITY VDDH ;
    GROUNDSENSITIVITY VSS ;
    ANTENNADIFFAREA 0.5372 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 6.135 4.270 6.355 6.670 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        POLYGON 0.340 3.190 0.340 3.350 0.390 3.350 0.390 3.560 0.000 3.560 0.000 4.000 9.120 4.000 9.120 3.560 0.550 3.560 0.550 3.350 0.600 3.350 0.600 3.190 ;
    END
  END VDD
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 2.840 9.120 3.040 ;
        RECT 0.000 4.520 9.120 4.720 ;
    END
  END VDDH
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        POLYGON 0.000 -0.220 0.000 0.220 0.390 0.220 0.390 0.430 0.340 0.430 0.340 0.590 0.600 0.590 0.600 0.430 0.550 0.430 0.550 0.220 3.650 0.220 3.650 1.740 3.810 1.740 3.810 0.220 5.310 0.220 5.310 1.740 5.470 1.740 5.470 0.220 9.120 0.220 9.120 -0.220 ;
        POLYGON 2.340 5.820 2.340 7.340 0.000 7.340 0.000 7.780 9.120 7.780 9.120 7.340 5.500 7.340 5.500 6.410 5.340 6.410 5.340 7.340 4.160 7.340 4.160 5.820 4.000 5.820 4.000 7.340 2.500 7.340 2.500 5.820 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      POLYGON 4.480 0.800 4.480 3.290 4.925 3.290 4.925 3.330 5.965 3.330 5.965 3.170 5.085 3.170 5.085 3.030 4.640 3.030 4.640 2.080 6.300 2.080 6.300 0.800 6.140 0.800 6.140 1.920 4.640 1.920 4.640 0.800 ;
      POLYGON 0.340 0.940 0.340 1.100 0.390 1.100 0.390 2.680 0.340 2.680 0.340 2.840 1.510 2.840 1.510 2.680 0.550 2.680 0.550 1.100 0.600 1.100 0.600 0.940 ;
      RECT 3.625 2.875 3.835 3.305 ;
      POLYGON 3.595 4.255 3.595 4.320 3.570 4.320 3.570 4.480 3.595 4.480 3.595 4.685 3.805 4.685 3.805 4.480 3.830 4.480 3.830 4.320 3.805 4.320 3.805 4.255 ;
      RECT 5.315 4.255 5.525 4.685 ;
      POLYGON 4.065 4.270 4.065 4.530 4.510 4.530 4.510 5.480 3.170 5.480 3.170 6.760 3.330 6.760 3.330 5.640 4.830 5.640 4.830 6.760 4.990 6.760 4.990 5.480 4.670 5.480 4.670 4.270 ;
    LAYER Metal2 ;
      RECT 3.630 2.690 3.830 3.410 ;
      RECT 3.600 4.150 3.800 4.870 ;
      RECT 5.320 4.150 5.520 4.870 ;
  END
END pos_lsup_xc_1

END LIBRARY
