# written by ubchain build from the layout of PRIOB_1; do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO PRIOB_1
  CLASS CORE ;
  FOREIGN PRIOB_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.280 BY 3.330 ;
  SYMMETRY X Y ;
  SITE ubchain_site ;
  PIN REQ
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.3180 ;
    PORT
      LAYER li1 ;
        RECT 1.115 1.210 1.285 1.750 ;
    END
  END REQ
  PIN EN_IN
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.3660 ;
    PORT
      LAYER li1 ;
        RECT 2.555 0.840 3.385 1.010 ;
        RECT 3.385 0.840 3.555 1.210 ;
        RECT 2.555 1.010 2.725 1.750 ;
        RECT 3.385 1.210 3.685 1.380 ;
        RECT 3.515 1.380 3.685 1.750 ;
    END
  END EN_IN
  PIN GRANT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.2184 ;
    PORT
      LAYER li1 ;
        RECT 0.175 0.440 0.345 1.010 ;
        RECT 0.155 0.840 0.175 2.120 ;
        RECT 0.175 1.010 0.325 1.950 ;
        RECT 0.175 1.950 0.345 2.890 ;
    END
  END GRANT
  PIN EN_OUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.4680 ;
    PORT
      LAYER li1 ;
        RECT 4.665 0.670 4.835 1.010 ;
        RECT 4.835 0.840 5.125 1.010 ;
        RECT 4.955 1.010 5.125 1.950 ;
        RECT 4.665 1.950 4.835 2.280 ;
        RECT 4.835 1.950 5.125 2.120 ;
    END
  END EN_OUT
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 5.280 3.570 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 5.280 0.240 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.665 5.280 3.330 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 5.280 1.665 ;
    END
  END VNB
  OBS
    LAYER li1 ;
        RECT 0.000 -0.085 5.280 0.085 ;
        RECT 0.660 0.085 0.830 0.655 ;
        RECT 2.795 0.085 2.965 0.655 ;
        RECT 4.245 0.085 4.415 0.655 ;
        RECT 1.145 0.325 1.315 0.655 ;
        RECT 1.925 0.440 2.095 1.950 ;
        RECT 3.725 0.680 3.895 1.010 ;
        RECT 3.895 0.840 4.165 1.010 ;
        RECT 3.995 1.010 4.165 1.950 ;
        RECT 0.515 1.210 0.685 1.580 ;
        RECT 3.035 1.210 3.205 1.750 ;
        RECT 0.515 1.580 0.830 1.750 ;
        RECT 0.660 1.750 0.830 1.950 ;
        RECT 0.660 1.950 2.345 2.120 ;
        RECT 2.345 1.950 2.515 2.890 ;
        RECT 3.275 1.950 4.165 2.120 ;
        RECT 3.275 2.120 3.445 2.890 ;
        RECT 3.725 2.320 3.895 3.245 ;
        RECT 4.245 2.320 4.415 3.245 ;
        RECT 1.145 2.345 1.315 3.015 ;
        RECT 0.660 2.625 0.830 3.245 ;
        RECT 1.925 2.625 2.095 3.245 ;
        RECT 2.795 2.625 2.965 3.245 ;
        RECT 0.000 3.245 5.280 3.415 ;
    LAYER mcon ;
        RECT 0.155 -0.085 0.325 0.085 ;
        RECT 0.635 -0.085 0.805 0.085 ;
        RECT 1.115 -0.085 1.285 0.085 ;
        RECT 1.595 -0.085 1.765 0.085 ;
        RECT 2.075 -0.085 2.245 0.085 ;
        RECT 2.555 -0.085 2.725 0.085 ;
        RECT 3.035 -0.085 3.205 0.085 ;
        RECT 3.515 -0.085 3.685 0.085 ;
        RECT 3.995 -0.085 4.165 0.085 ;
        RECT 4.475 -0.085 4.645 0.085 ;
        RECT 4.955 -0.085 5.125 0.085 ;
        RECT 1.145 0.470 1.315 0.640 ;
        RECT 3.035 1.580 3.205 1.750 ;
        RECT 1.145 2.690 1.315 2.860 ;
        RECT 0.155 3.245 0.325 3.415 ;
        RECT 0.635 3.245 0.805 3.415 ;
        RECT 1.115 3.245 1.285 3.415 ;
        RECT 1.595 3.245 1.765 3.415 ;
        RECT 2.075 3.245 2.245 3.415 ;
        RECT 2.555 3.245 2.725 3.415 ;
        RECT 3.035 3.245 3.205 3.415 ;
        RECT 3.515 3.245 3.685 3.415 ;
        RECT 3.995 3.245 4.165 3.415 ;
        RECT 4.475 3.245 4.645 3.415 ;
        RECT 4.955 3.245 5.125 3.415 ;
    LAYER met1 ;
        RECT 0.630 0.440 1.375 0.670 ;
        RECT 0.630 0.670 0.860 2.660 ;
        RECT 2.975 1.550 3.265 1.780 ;
        RECT 3.005 1.780 3.235 2.890 ;
        RECT 0.630 2.660 3.005 2.890 ;
  END
END PRIOB_1

END LIBRARY
