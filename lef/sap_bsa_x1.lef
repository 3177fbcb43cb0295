# ----------------------------------------------------------------------------
# sap_bsa_x1.lef: abstract written by apsis draw
# ----------------------------------------------------------------------------
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sap_bsa_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN sap_bsa_x1 0 0 ;
  SIZE 24.480 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.095 1.575 6.665 1.785 ;
    END
  END S
  PIN SB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 10.325 1.575 10.895 1.785 ;
    END
  END SB
  PIN EN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 8.080 1.995 16.390 2.205 ;
    END
  END EN
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.340 1.155 3.170 1.365 ;
    END
  END Y
  PIN YB
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.175 2.835 4.945 3.045 ;
    END
  END YB
  PIN DONE
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.655 1.575 5.585 1.785 ;
    END
  END DONE
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 24.480 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 24.480 0.220 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.180 0.000 0.340 0.840 ;
      RECT 0.180 0.710 0.340 0.970 ;
      RECT 0.180 2.020 2.320 2.180 ;
      RECT 0.180 2.100 0.340 2.940 ;
      RECT 0.180 2.810 0.340 3.070 ;
      RECT 0.450 1.525 0.750 1.835 ;
      RECT 0.930 0.710 1.090 0.970 ;
      RECT 0.930 0.840 1.090 2.100 ;
      RECT 1.340 1.260 1.500 1.680 ;
      RECT 1.340 1.550 1.500 1.810 ;
      RECT 1.750 0.000 1.910 0.840 ;
      RECT 1.750 0.710 1.910 0.970 ;
      RECT 1.750 2.810 1.910 3.070 ;
      RECT 1.750 2.940 1.910 3.780 ;
      RECT 2.160 1.550 2.320 1.810 ;
      RECT 2.160 1.680 2.320 2.100 ;
      RECT 2.435 0.630 2.725 0.945 ;
      RECT 2.435 2.835 2.725 3.150 ;
      RECT 3.010 0.710 3.170 0.970 ;
      RECT 3.010 0.840 3.170 1.260 ;
      RECT 3.010 1.260 3.170 2.940 ;
      RECT 3.010 2.810 3.170 3.070 ;
      RECT 3.350 1.180 9.880 1.340 ;
      RECT 3.350 1.260 3.510 1.680 ;
      RECT 3.350 1.550 3.510 1.810 ;
      RECT 3.760 0.000 3.920 0.840 ;
      RECT 3.760 0.710 3.920 0.970 ;
      RECT 3.760 2.810 3.920 3.070 ;
      RECT 3.760 2.940 3.920 3.780 ;
      RECT 4.170 1.550 4.330 1.810 ;
      RECT 4.170 1.680 4.330 2.520 ;
      RECT 4.170 2.440 9.535 2.600 ;
      RECT 4.445 0.630 4.735 0.945 ;
      RECT 4.445 2.835 4.735 3.150 ;
      RECT 5.020 0.000 5.180 0.840 ;
      RECT 5.020 0.710 5.180 0.970 ;
      RECT 5.290 1.525 5.590 1.835 ;
      RECT 5.580 0.630 5.870 0.945 ;
      RECT 6.335 1.550 6.495 1.810 ;
      RECT 6.920 2.810 7.080 3.070 ;
      RECT 6.920 2.940 7.080 3.780 ;
      RECT 7.260 1.550 7.420 1.810 ;
      RECT 7.260 1.680 7.420 2.520 ;
      RECT 7.605 0.710 7.765 0.970 ;
      RECT 7.605 0.840 7.765 1.260 ;
      RECT 7.605 1.155 7.895 1.365 ;
      RECT 7.605 2.835 7.895 3.150 ;
      RECT 8.080 1.550 8.240 1.810 ;
      RECT 8.080 1.680 8.240 2.100 ;
      RECT 8.490 2.810 8.650 3.070 ;
      RECT 8.490 2.940 8.650 3.780 ;
      RECT 8.900 1.550 9.060 1.810 ;
      RECT 8.900 1.680 9.060 2.100 ;
      RECT 9.310 0.630 9.600 0.945 ;
      RECT 9.310 2.415 9.600 2.625 ;
      RECT 9.310 2.520 9.470 2.940 ;
      RECT 9.310 2.810 9.470 3.070 ;
      RECT 9.720 1.260 9.880 1.680 ;
      RECT 9.720 1.550 9.880 1.810 ;
      RECT 10.060 2.810 10.220 3.070 ;
      RECT 10.060 2.940 10.220 3.780 ;
      RECT 10.645 1.550 10.805 1.810 ;
      RECT 11.270 0.630 11.560 0.945 ;
      RECT 11.620 1.180 21.890 1.340 ;
      RECT 11.620 1.260 11.780 1.680 ;
      RECT 11.620 1.550 11.780 1.810 ;
      RECT 11.960 0.000 12.120 0.840 ;
      RECT 11.960 0.710 12.120 0.970 ;
      RECT 12.470 0.710 12.630 0.970 ;
      RECT 12.470 0.840 12.630 1.260 ;
      RECT 12.535 1.155 12.825 1.365 ;
      RECT 12.535 2.835 12.825 3.150 ;
      RECT 12.940 1.550 13.100 1.810 ;
      RECT 12.940 1.680 13.100 2.100 ;
      RECT 13.280 2.810 13.440 3.070 ;
      RECT 13.280 2.940 13.440 3.780 ;
      RECT 13.870 1.550 14.030 1.810 ;
      RECT 13.870 1.680 14.030 2.100 ;
      RECT 15.050 1.550 15.210 1.810 ;
      RECT 15.050 1.680 15.210 2.100 ;
      RECT 16.230 1.550 16.390 1.810 ;
      RECT 16.230 1.680 16.390 2.100 ;
      RECT 16.950 0.000 17.110 0.840 ;
      RECT 16.950 0.710 17.110 0.970 ;
      RECT 17.820 0.905 21.940 1.340 ;
      RECT 19.420 1.525 19.720 1.835 ;
      RECT 21.730 1.130 21.890 1.390 ;
    LAYER Metal2 ;
      RECT 0.455 0.320 4.735 0.520 ;
      RECT 0.455 1.580 0.745 1.780 ;
      RECT 0.500 0.320 0.700 1.780 ;
      RECT 2.435 0.740 2.725 0.940 ;
      RECT 2.435 2.840 2.725 3.040 ;
      RECT 2.435 3.260 5.585 3.460 ;
      RECT 2.480 0.740 2.680 3.460 ;
      RECT 2.480 2.840 2.680 3.460 ;
      RECT 4.445 0.740 4.735 0.940 ;
      RECT 4.445 2.840 4.735 3.040 ;
      RECT 4.490 0.320 4.690 0.940 ;
      RECT 4.490 0.320 4.690 3.040 ;
      RECT 5.295 1.580 5.585 1.780 ;
      RECT 5.340 1.580 5.540 3.460 ;
      RECT 5.580 0.320 19.715 0.520 ;
      RECT 5.580 0.740 5.870 0.940 ;
      RECT 5.625 0.320 5.825 0.940 ;
      RECT 7.605 1.160 7.895 1.360 ;
      RECT 7.605 2.840 7.895 3.040 ;
      RECT 7.650 1.160 7.850 3.040 ;
      RECT 9.310 0.740 9.600 0.940 ;
      RECT 9.310 2.420 9.600 2.620 ;
      RECT 9.355 0.740 9.555 2.620 ;
      RECT 11.270 0.740 11.560 0.940 ;
      RECT 11.315 0.320 11.515 0.940 ;
      RECT 12.535 1.160 12.825 1.360 ;
      RECT 12.535 2.840 12.825 3.040 ;
      RECT 12.580 1.160 12.780 3.040 ;
      RECT 19.425 1.580 19.715 1.780 ;
      RECT 19.470 0.320 19.670 1.780 ;
  END
END sap_bsa_x1

END LIBRARY
