# written by ubchain build from the layout of GPC_1; do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO GPC_1
  CLASS CORE ;
  FOREIGN GPC_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 4.800 BY 3.330 ;
  SYMMETRY X Y ;
  SITE ubchain_site ;
  PIN GH
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.2400 ;
    PORT
      LAYER li1 ;
        RECT 3.515 1.210 3.685 1.750 ;
    END
  END GH
  PIN PH
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.3660 ;
    PORT
      LAYER li1 ;
        RECT 1.595 1.210 1.765 1.580 ;
        RECT 3.035 1.210 3.205 1.750 ;
        RECT 1.595 1.580 3.035 1.750 ;
    END
  END PH
  PIN GL
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.2400 ;
    PORT
      LAYER li1 ;
        RECT 2.555 0.840 2.725 1.210 ;
        RECT 2.475 1.210 2.805 1.380 ;
    END
  END GL
  PIN PL
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.1260 ;
    PORT
      LAYER li1 ;
        RECT 1.115 1.210 1.285 1.750 ;
    END
  END PL
  PIN G
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.3328 ;
    PORT
      LAYER li1 ;
        RECT 4.205 0.325 4.645 0.655 ;
        RECT 4.475 0.655 4.645 2.345 ;
        RECT 4.205 2.345 4.645 3.015 ;
    END
  END G
  PIN P
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.3328 ;
    PORT
      LAYER li1 ;
        RECT 0.175 0.660 0.345 2.670 ;
        RECT 0.155 0.840 0.175 2.120 ;
    END
  END P
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 4.800 3.570 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 4.800 0.240 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.665 4.800 3.330 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 4.800 1.665 ;
    END
  END VNB
  OBS
    LAYER li1 ;
        RECT 0.000 -0.085 4.800 0.085 ;
        RECT 0.750 0.085 0.920 0.655 ;
        RECT 2.345 0.085 2.515 0.655 ;
        RECT 3.755 0.085 3.925 0.655 ;
        RECT 1.805 0.440 1.975 1.010 ;
        RECT 3.275 0.660 3.445 1.010 ;
        RECT 0.635 0.840 1.805 1.010 ;
        RECT 3.445 0.840 4.165 1.010 ;
        RECT 0.635 1.010 0.805 1.950 ;
        RECT 3.995 1.010 4.165 1.950 ;
        RECT 0.635 1.950 1.355 2.120 ;
        RECT 1.355 1.950 1.525 2.890 ;
        RECT 2.795 1.950 2.965 2.350 ;
        RECT 2.965 1.950 4.165 2.120 ;
        RECT 2.345 2.320 2.515 2.990 ;
        RECT 3.275 2.320 3.445 2.990 ;
        RECT 3.755 2.345 3.925 3.245 ;
        RECT 0.750 2.625 0.920 3.245 ;
        RECT 1.805 2.625 1.975 3.245 ;
        RECT 0.000 3.245 4.800 3.415 ;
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
        RECT 2.345 2.690 2.515 2.860 ;
        RECT 3.275 2.690 3.445 2.860 ;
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
    LAYER met1 ;
        RECT 2.285 2.660 3.505 2.890 ;
  END
END GPC_1

END LIBRARY
