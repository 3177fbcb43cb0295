# ----------------------------------------------------------------------------
# sap_drv_x1.lef: abstract written by apsis draw
# ----------------------------------------------------------------------------
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sap_drv_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN sap_drv_x1 0 0 ;
  SIZE 1.920 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN GO
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.520 1.155 1.105 1.365 ;
    END
  END GO
  PIN ROOT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.815 2.415 1.590 2.625 ;
    END
  END ROOT
  PIN PRE
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.180 2.020 1.250 2.180 ;
        RECT 0.335 1.995 0.625 2.205 ;
        RECT 0.815 1.995 1.105 2.205 ;
    END
  END PRE
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 1.920 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 1.920 0.220 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.180 0.710 0.340 0.970 ;
      RECT 0.180 0.840 0.340 2.100 ;
      RECT 0.180 2.100 0.340 2.940 ;
      RECT 0.180 2.810 0.340 3.070 ;
      RECT 0.520 1.260 0.680 1.680 ;
      RECT 0.520 1.550 0.680 1.810 ;
      RECT 0.805 0.000 0.965 0.840 ;
      RECT 0.805 0.710 0.965 0.970 ;
      RECT 0.805 2.810 0.965 3.070 ;
      RECT 0.805 2.940 0.965 3.780 ;
      RECT 1.090 1.550 1.250 1.810 ;
      RECT 1.090 1.680 1.250 2.100 ;
      RECT 1.430 0.710 1.590 0.970 ;
      RECT 1.430 0.840 1.590 2.520 ;
      RECT 1.430 2.520 1.590 2.940 ;
      RECT 1.430 2.810 1.590 3.070 ;
  END
END sap_drv_x1

END LIBRARY
