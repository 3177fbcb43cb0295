# ----------------------------------------------------------------------------
# sap_ptn4.lef: abstract written by apsis draw
# ----------------------------------------------------------------------------
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sap_ptn4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN sap_ptn4 0 0 ;
  SIZE 13.920 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN ROOT
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.255 1.575 2.825 1.785 ;
    END
  END ROOT
  PIN PRE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 11.375 1.995 11.665 2.205 ;
        RECT 11.375 2.020 12.230 2.180 ;
    END
  END PRE
  PIN G0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 10.415 2.415 10.705 2.625 ;
        RECT 10.415 2.440 11.090 2.600 ;
    END
  END G0
  PIN G1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 8.495 2.415 8.785 2.625 ;
        RECT 8.495 2.440 9.380 2.600 ;
    END
  END G1
  PIN G2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.535 2.020 4.100 2.180 ;
        RECT 3.695 1.995 3.985 2.205 ;
    END
  END G2
  PIN G3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.370 2.835 3.985 3.045 ;
    END
  END G3
  PIN GB0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 9.935 1.995 10.520 2.205 ;
    END
  END GB0
  PIN GB1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 9.660 2.415 10.225 2.625 ;
    END
  END GB1
  PIN GB2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.095 2.835 6.385 3.045 ;
        RECT 6.095 2.860 7.050 3.020 ;
    END
  END GB2
  PIN GB3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.260 2.860 7.825 3.020 ;
        RECT 7.535 2.835 7.825 3.045 ;
    END
  END GB3
  PIN P0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 13.210 1.600 13.775 1.760 ;
        RECT 13.295 1.575 13.585 1.785 ;
    END
  END P0
  PIN P1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.335 1.995 1.250 2.205 ;
    END
  END P1
  PIN P2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.500 2.020 2.065 2.180 ;
        RECT 1.775 1.995 2.065 2.205 ;
    END
  END P2
  PIN P3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.775 2.835 2.390 3.045 ;
    END
  END P3
  PIN PB0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.335 1.575 0.625 1.785 ;
        RECT 0.335 1.600 0.900 1.760 ;
    END
  END PB0
  PIN PB1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.335 2.835 5.905 3.045 ;
    END
  END PB1
  PIN PB2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.510 2.020 5.075 2.180 ;
        RECT 4.655 1.995 4.945 2.205 ;
    END
  END PB2
  PIN PB3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.595 2.860 3.165 3.020 ;
        RECT 2.735 2.835 3.025 3.045 ;
    END
  END PB3
  PIN CI
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 8.015 2.835 8.810 3.045 ;
    END
  END CI
  PIN CIB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 12.335 1.575 12.900 1.785 ;
    END
  END CIB
  PIN S
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.655 1.600 11.375 1.760 ;
        RECT 6.575 1.575 6.865 1.785 ;
        RECT 7.055 1.575 7.345 1.785 ;
    END
  END S
  PIN SB
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.175 1.180 12.515 1.340 ;
        RECT 9.935 1.155 10.225 1.365 ;
        RECT 10.415 1.155 10.705 1.365 ;
    END
  END SB
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 13.920 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 13.920 0.220 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.115 0.630 0.405 0.945 ;
      RECT 0.520 1.550 0.680 1.810 ;
      RECT 0.740 0.630 1.030 0.945 ;
      RECT 1.090 1.970 1.250 2.230 ;
      RECT 1.310 0.630 1.600 0.945 ;
      RECT 1.660 1.970 1.820 2.230 ;
      RECT 1.920 1.115 2.130 1.405 ;
      RECT 1.945 0.710 2.105 0.970 ;
      RECT 1.945 0.840 2.105 1.260 ;
      RECT 2.230 2.810 2.390 3.070 ;
      RECT 2.515 0.710 2.675 0.970 ;
      RECT 2.515 0.840 2.675 1.680 ;
      RECT 2.800 2.810 2.960 3.070 ;
      RECT 3.085 0.710 3.245 0.970 ;
      RECT 3.085 0.840 3.245 2.520 ;
      RECT 3.085 2.440 7.960 2.600 ;
      RECT 3.370 2.810 3.530 3.070 ;
      RECT 3.655 0.710 3.815 0.970 ;
      RECT 3.655 0.840 3.815 1.680 ;
      RECT 3.940 1.970 4.100 2.230 ;
      RECT 4.225 0.710 4.385 0.970 ;
      RECT 4.225 0.840 4.385 1.260 ;
      RECT 4.225 1.180 6.710 1.340 ;
      RECT 4.510 1.970 4.670 2.230 ;
      RECT 4.785 0.630 5.075 0.945 ;
      RECT 5.295 0.630 5.585 0.945 ;
      RECT 5.295 1.995 5.585 2.205 ;
      RECT 5.360 2.020 9.665 2.180 ;
      RECT 5.700 2.810 5.860 3.070 ;
      RECT 5.975 0.630 6.265 0.945 ;
      RECT 6.550 0.710 6.710 0.970 ;
      RECT 6.550 0.840 6.710 1.260 ;
      RECT 6.890 2.810 7.050 3.070 ;
      RECT 7.175 0.710 7.335 0.970 ;
      RECT 7.175 0.840 7.335 1.260 ;
      RECT 7.460 2.810 7.620 3.070 ;
      RECT 7.735 0.630 8.025 0.945 ;
      RECT 7.735 2.415 8.025 2.625 ;
      RECT 8.245 0.630 8.535 0.945 ;
      RECT 8.650 2.810 8.810 3.070 ;
      RECT 8.870 0.630 9.160 0.945 ;
      RECT 8.870 1.575 9.160 1.785 ;
      RECT 9.220 2.390 9.380 2.650 ;
      RECT 9.440 0.630 9.730 0.945 ;
      RECT 9.440 1.995 9.730 2.205 ;
      RECT 9.790 2.390 9.950 2.650 ;
      RECT 10.075 0.710 10.235 0.970 ;
      RECT 10.075 0.840 10.235 1.260 ;
      RECT 10.360 1.970 10.520 2.230 ;
      RECT 10.580 0.630 10.870 0.945 ;
      RECT 10.930 2.390 11.090 2.650 ;
      RECT 11.150 0.630 11.440 0.945 ;
      RECT 11.150 1.575 11.440 1.785 ;
      RECT 11.500 1.970 11.660 2.230 ;
      RECT 11.785 0.000 11.945 0.840 ;
      RECT 11.785 0.710 11.945 0.970 ;
      RECT 12.070 1.970 12.230 2.230 ;
      RECT 12.355 0.710 12.515 0.970 ;
      RECT 12.355 0.840 12.515 1.260 ;
      RECT 12.640 1.550 12.800 1.810 ;
      RECT 12.860 0.630 13.150 0.945 ;
      RECT 13.210 1.550 13.370 1.810 ;
      RECT 13.485 0.630 13.775 0.945 ;
    LAYER Metal2 ;
      RECT 0.115 0.320 10.870 0.520 ;
      RECT 0.115 0.740 0.405 0.940 ;
      RECT 0.160 0.320 0.360 0.940 ;
      RECT 0.740 0.740 1.030 0.940 ;
      RECT 0.740 3.260 13.775 3.460 ;
      RECT 0.785 0.740 0.985 3.460 ;
      RECT 1.310 0.740 1.600 0.940 ;
      RECT 1.310 2.420 6.265 2.620 ;
      RECT 1.355 0.740 1.555 2.620 ;
      RECT 1.880 1.160 5.075 1.360 ;
      RECT 4.785 0.740 5.075 0.940 ;
      RECT 4.830 0.740 5.030 1.360 ;
      RECT 5.295 0.740 5.585 0.940 ;
      RECT 5.295 2.000 5.585 2.200 ;
      RECT 5.340 0.740 5.540 2.200 ;
      RECT 5.975 0.740 6.265 0.940 ;
      RECT 6.020 0.740 6.220 2.620 ;
      RECT 7.735 0.740 8.025 0.940 ;
      RECT 7.735 2.420 8.025 2.620 ;
      RECT 7.780 0.740 7.980 2.620 ;
      RECT 8.245 0.740 8.535 0.940 ;
      RECT 8.245 2.840 13.150 3.040 ;
      RECT 8.290 0.740 8.490 3.040 ;
      RECT 8.870 0.740 9.160 0.940 ;
      RECT 8.870 1.580 9.160 1.780 ;
      RECT 8.915 0.740 9.115 1.780 ;
      RECT 9.440 0.740 9.730 0.940 ;
      RECT 9.440 2.000 9.730 2.200 ;
      RECT 9.485 0.740 9.685 2.200 ;
      RECT 10.580 0.740 10.870 0.940 ;
      RECT 10.625 0.320 10.825 0.940 ;
      RECT 11.150 0.740 11.440 0.940 ;
      RECT 11.150 1.580 11.440 1.780 ;
      RECT 11.195 0.740 11.395 1.780 ;
      RECT 12.860 0.740 13.150 0.940 ;
      RECT 12.905 0.740 13.105 3.040 ;
      RECT 13.485 0.740 13.775 0.940 ;
      RECT 13.530 0.740 13.730 3.460 ;
  END
END sap_ptn4

END LIBRARY
