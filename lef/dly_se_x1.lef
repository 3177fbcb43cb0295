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
  SIZE 7.200 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN GO
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.620 1.995 2.040 2.205 ;
    END
  END GO
  PIN PRE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.415 2.020 5.955 2.180 ;
        RECT 4.655 1.995 4.945 2.205 ;
    END
  END PRE
  PIN EN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.095 1.155 6.385 1.365 ;
        RECT 6.095 1.180 6.865 1.340 ;
        RECT 6.575 1.155 6.865 1.365 ;
    END
  END EN
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 7.200 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 7.200 0.220 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.180 0.000 0.340 0.840 ;
      RECT 0.180 0.710 0.340 0.970 ;
      RECT 0.620 1.550 0.780 1.810 ;
      RECT 0.620 1.680 0.780 2.100 ;
      RECT 0.965 2.440 6.525 2.600 ;
      RECT 0.965 2.520 1.125 2.940 ;
      RECT 0.965 2.810 1.125 3.070 ;
      RECT 1.300 1.180 3.860 1.340 ;
      RECT 1.300 1.260 1.460 1.680 ;
      RECT 1.300 1.550 1.460 1.810 ;
      RECT 1.590 2.810 1.750 3.070 ;
      RECT 1.590 2.940 1.750 3.780 ;
      RECT 1.675 0.630 1.965 0.945 ;
      RECT 1.675 2.415 1.965 2.625 ;
      RECT 1.880 1.550 2.040 1.810 ;
      RECT 1.880 1.680 2.040 2.100 ;
      RECT 2.220 2.520 2.380 2.940 ;
      RECT 2.220 2.810 2.380 3.070 ;
      RECT 2.250 0.000 2.410 0.840 ;
      RECT 2.250 0.710 2.410 0.970 ;
      RECT 2.690 1.260 2.850 1.680 ;
      RECT 2.690 1.550 2.850 1.810 ;
      RECT 3.130 0.000 3.290 0.840 ;
      RECT 3.130 0.710 3.290 0.970 ;
      RECT 3.415 1.550 3.575 1.810 ;
      RECT 3.415 1.680 3.575 2.100 ;
      RECT 3.700 0.710 3.860 0.970 ;
      RECT 3.700 0.840 3.860 1.260 ;
      RECT 3.915 1.525 4.215 1.835 ;
      RECT 3.920 3.675 4.210 3.885 ;
      RECT 5.105 0.760 5.670 0.920 ;
      RECT 5.390 0.735 5.680 0.945 ;
      RECT 5.390 2.835 5.680 3.150 ;
      RECT 5.510 0.710 5.670 0.970 ;
      RECT 5.795 1.550 5.955 1.810 ;
      RECT 5.795 1.680 5.955 2.100 ;
      RECT 6.080 0.000 6.240 0.840 ;
      RECT 6.080 0.710 6.240 0.970 ;
      RECT 6.080 2.810 6.240 3.070 ;
      RECT 6.080 2.940 6.240 3.780 ;
      RECT 6.365 1.550 6.525 1.810 ;
      RECT 6.365 1.680 6.525 2.520 ;
      RECT 6.705 0.710 6.865 0.970 ;
      RECT 6.705 0.840 6.865 1.260 ;
      RECT 6.705 1.260 6.865 2.940 ;
      RECT 6.705 2.810 6.865 3.070 ;
    LAYER Metal2 ;
      RECT 1.720 0.695 1.920 2.665 ;
      RECT 3.965 1.535 4.165 3.925 ;
      RECT 5.435 0.695 5.635 3.085 ;
  END
END dly_se_x1

END LIBRARY
