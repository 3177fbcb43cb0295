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
  SIZE 23.040 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.815 2.020 6.385 2.180 ;
        RECT 6.095 1.995 6.385 2.205 ;
    END
  END S
  PIN SB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 9.195 0.735 9.760 0.945 ;
    END
  END SB
  PIN EN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.480 2.020 14.875 2.180 ;
        RECT 11.375 1.995 11.665 2.205 ;
    END
  END EN
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.275 1.155 2.065 1.365 ;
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
        RECT 1.775 2.415 2.725 2.625 ;
    END
  END DONE
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 23.040 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 23.040 0.220 ;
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
      RECT 1.340 1.180 3.170 1.340 ;
      RECT 1.340 1.260 1.500 1.680 ;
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
      RECT 2.500 2.520 2.660 2.940 ;
      RECT 3.010 0.710 3.170 0.970 ;
      RECT 3.010 0.840 3.170 1.260 ;
      RECT 3.010 1.260 3.170 2.940 ;
      RECT 3.010 2.810 3.170 3.070 ;
      RECT 3.350 1.180 9.280 1.340 ;
      RECT 3.350 1.260 3.510 1.680 ;
      RECT 3.350 1.550 3.510 1.810 ;
      RECT 3.760 0.000 3.920 0.840 ;
      RECT 3.760 0.710 3.920 0.970 ;
      RECT 3.760 2.810 3.920 3.070 ;
      RECT 3.760 2.940 3.920 3.780 ;
      RECT 4.170 1.550 4.330 1.810 ;
      RECT 4.170 1.680 4.330 2.520 ;
      RECT 4.170 2.440 8.935 2.600 ;
      RECT 4.445 0.630 4.735 0.945 ;
      RECT 4.445 2.835 4.735 3.150 ;
      RECT 5.020 0.000 5.180 0.840 ;
      RECT 5.020 0.710 5.180 0.970 ;
      RECT 5.290 1.525 5.590 1.835 ;
      RECT 5.675 0.630 5.965 0.945 ;
      RECT 6.180 1.550 6.340 1.810 ;
      RECT 6.180 1.680 6.340 2.100 ;
      RECT 6.320 2.810 6.480 3.070 ;
      RECT 6.320 2.940 6.480 3.780 ;
      RECT 6.660 1.550 6.820 1.810 ;
      RECT 6.660 1.680 6.820 2.520 ;
      RECT 7.005 0.710 7.165 0.970 ;
      RECT 7.005 0.840 7.165 1.260 ;
      RECT 7.005 1.155 7.295 1.365 ;
      RECT 7.005 2.835 7.295 3.150 ;
      RECT 7.480 1.550 7.640 1.810 ;
      RECT 7.480 1.680 7.640 2.100 ;
      RECT 7.890 2.810 8.050 3.070 ;
      RECT 7.890 2.940 8.050 3.780 ;
      RECT 8.300 1.550 8.460 1.810 ;
      RECT 8.300 1.680 8.460 2.100 ;
      RECT 8.710 0.630 9.000 0.945 ;
      RECT 8.710 2.415 9.000 2.625 ;
      RECT 8.710 2.520 8.870 2.940 ;
      RECT 8.710 2.810 8.870 3.070 ;
      RECT 9.120 1.260 9.280 1.680 ;
      RECT 9.120 1.550 9.280 1.810 ;
      RECT 9.460 2.810 9.620 3.070 ;
      RECT 9.460 2.940 9.620 3.780 ;
      RECT 9.600 0.840 9.760 1.680 ;
      RECT 9.600 1.550 9.760 1.810 ;
      RECT 9.975 0.630 10.265 0.945 ;
      RECT 10.420 1.180 20.375 1.340 ;
      RECT 10.420 1.260 10.580 1.680 ;
      RECT 10.420 1.550 10.580 1.810 ;
      RECT 10.760 0.000 10.920 0.840 ;
      RECT 10.760 0.710 10.920 0.970 ;
      RECT 11.205 1.155 11.495 1.365 ;
      RECT 11.205 2.835 11.495 3.150 ;
      RECT 11.270 0.710 11.430 0.970 ;
      RECT 11.270 0.840 11.430 1.260 ;
      RECT 11.610 1.550 11.770 1.810 ;
      RECT 11.610 1.680 11.770 2.100 ;
      RECT 11.950 2.810 12.110 3.070 ;
      RECT 11.950 2.940 12.110 3.780 ;
      RECT 13.535 1.550 13.695 1.810 ;
      RECT 13.535 1.680 13.695 2.100 ;
      RECT 14.715 1.550 14.875 1.810 ;
      RECT 14.715 1.680 14.875 2.100 ;
      RECT 15.435 0.000 15.595 0.840 ;
      RECT 15.435 0.710 15.595 0.970 ;
      RECT 16.305 0.905 20.425 1.340 ;
      RECT 17.905 1.525 18.205 1.835 ;
      RECT 20.215 1.130 20.375 1.390 ;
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
      RECT 5.675 0.320 18.200 0.520 ;
      RECT 5.675 0.740 5.965 0.940 ;
      RECT 5.720 0.320 5.920 0.940 ;
      RECT 7.005 1.160 7.295 1.360 ;
      RECT 7.005 2.840 7.295 3.040 ;
      RECT 7.050 1.160 7.250 3.040 ;
      RECT 8.710 0.740 9.000 0.940 ;
      RECT 8.710 2.420 9.000 2.620 ;
      RECT 8.755 0.740 8.955 2.620 ;
      RECT 9.975 0.740 10.265 0.940 ;
      RECT 10.020 0.320 10.220 0.940 ;
      RECT 11.205 1.160 11.495 1.360 ;
      RECT 11.205 2.840 11.495 3.040 ;
      RECT 11.250 1.160 11.450 3.040 ;
      RECT 17.910 1.580 18.200 1.780 ;
      RECT 17.955 0.320 18.155 1.780 ;
  END
END sap_bsa_x1

END LIBRARY
