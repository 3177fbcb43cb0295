# ----------------------------------------------------------------------------
# dly_se_x1.lef: abstract written by apsis draw
# ----------------------------------------------------------------------------
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO dly_se_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN dly_se_x1 0 0 ;
  SIZE 6.240 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN GO
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.545 1.575 5.110 1.785 ;
    END
  END GO
  PIN PRE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.090 2.020 3.630 2.180 ;
        RECT 2.735 1.995 3.025 2.205 ;
    END
  END PRE
  PIN EN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.180 1.180 1.105 1.340 ;
        RECT 0.335 1.155 0.625 1.365 ;
        RECT 0.815 1.155 1.105 1.365 ;
    END
  END EN
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 6.240 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 6.240 0.220 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.180 0.710 0.340 0.970 ;
      RECT 0.180 0.840 0.340 1.260 ;
      RECT 0.180 1.260 0.340 2.940 ;
      RECT 0.180 2.810 0.340 3.070 ;
      RECT 0.520 1.550 0.680 1.810 ;
      RECT 0.520 1.680 0.680 2.520 ;
      RECT 0.520 2.440 6.020 2.600 ;
      RECT 0.805 0.000 0.965 0.840 ;
      RECT 0.805 0.710 0.965 0.970 ;
      RECT 0.805 2.810 0.965 3.070 ;
      RECT 0.805 2.940 0.965 3.780 ;
      RECT 1.090 1.550 1.250 1.810 ;
      RECT 1.090 1.680 1.250 2.100 ;
      RECT 1.365 0.735 1.655 0.945 ;
      RECT 1.365 2.835 1.655 3.150 ;
      RECT 1.375 0.710 1.535 0.970 ;
      RECT 1.375 0.760 1.940 0.920 ;
      RECT 2.210 1.525 2.510 1.835 ;
      RECT 2.215 3.425 2.505 3.635 ;
      RECT 3.185 0.710 3.345 0.970 ;
      RECT 3.185 0.840 3.345 1.260 ;
      RECT 3.185 1.180 5.680 1.340 ;
      RECT 3.470 1.550 3.630 1.810 ;
      RECT 3.470 1.680 3.630 2.100 ;
      RECT 3.755 0.000 3.915 0.840 ;
      RECT 3.755 0.710 3.915 0.970 ;
      RECT 4.195 1.260 4.355 1.680 ;
      RECT 4.195 1.550 4.355 1.810 ;
      RECT 4.610 2.810 4.770 3.070 ;
      RECT 4.610 2.940 4.770 3.780 ;
      RECT 4.635 0.000 4.795 0.840 ;
      RECT 4.635 0.710 4.795 0.970 ;
      RECT 4.950 1.550 5.110 1.810 ;
      RECT 5.235 2.520 5.395 2.940 ;
      RECT 5.235 2.810 5.395 3.070 ;
      RECT 5.520 1.260 5.680 1.680 ;
      RECT 5.520 1.550 5.680 1.810 ;
      RECT 5.860 0.710 6.020 0.970 ;
      RECT 5.860 0.840 6.020 2.520 ;
      RECT 5.860 2.810 6.020 3.070 ;
      RECT 5.860 2.940 6.020 3.780 ;
    LAYER Metal2 ;
      RECT 1.365 0.740 1.655 0.940 ;
      RECT 1.365 2.840 1.655 3.040 ;
      RECT 1.410 0.740 1.610 3.040 ;
      RECT 2.215 1.580 2.505 1.780 ;
      RECT 2.215 3.430 2.505 3.630 ;
      RECT 2.260 1.580 2.460 3.630 ;
  END
END dly_se_x1

END LIBRARY
