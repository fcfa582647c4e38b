# written by ubchain build from the layout of GPC_1; do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO GPC_1
  CLASS CORE ;
  FOREIGN GPC_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.760 BY 3.330 ;
  SYMMETRY X Y ;
  SITE ubchain_site ;
  PIN GH
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.2400 ;
    PORT
      LAYER li1 ;
        RECT 3.995 1.210 4.165 1.750 ;
    END
  END GH
  PIN PH
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.4320 ;
    PORT
      LAYER li1 ;
        RECT 2.075 1.210 2.245 1.750 ;
    END
  END PH
  PIN GL
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.2400 ;
    PORT
      LAYER li1 ;
        RECT 3.515 1.210 3.685 1.750 ;
    END
  END GL
  PIN PL
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.1920 ;
    PORT
      LAYER li1 ;
        RECT 1.595 1.210 1.765 1.750 ;
    END
  END PL
  PIN G
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.4160 ;
    PORT
      LAYER li1 ;
        RECT 5.165 0.660 5.335 2.350 ;
        RECT 5.335 0.840 5.605 2.120 ;
    END
  END G
  PIN P
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.4160 ;
    PORT
      LAYER li1 ;
        RECT 0.425 0.660 0.595 2.350 ;
        RECT 0.155 0.840 0.425 1.010 ;
        RECT 0.155 1.950 0.425 2.120 ;
    END
  END P
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 5.760 3.570 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 5.760 0.240 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.665 5.760 3.330 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 5.760 1.665 ;
    END
  END VNB
  OBS
    LAYER li1 ;
        RECT 0.000 -0.085 5.760 0.085 ;
        RECT 0.845 0.085 1.015 0.655 ;
        RECT 1.385 0.085 1.555 0.655 ;
        RECT 3.755 0.085 3.925 0.655 ;
        RECT 4.745 0.085 4.915 0.655 ;
        RECT 2.285 0.660 2.455 1.010 ;
        RECT 2.825 0.660 2.995 0.840 ;
        RECT 4.205 0.660 4.375 0.840 ;
        RECT 1.115 0.840 2.285 1.010 ;
        RECT 2.825 0.840 4.645 1.010 ;
        RECT 1.115 1.010 1.285 1.950 ;
        RECT 4.475 1.010 4.645 1.950 ;
        RECT 1.115 1.950 1.835 2.120 ;
        RECT 1.835 1.950 2.005 2.670 ;
        RECT 2.825 1.950 3.755 2.120 ;
        RECT 3.755 1.950 3.925 2.350 ;
        RECT 4.205 1.950 4.375 2.350 ;
        RECT 4.375 1.950 4.645 2.120 ;
        RECT 2.825 2.120 2.995 2.350 ;
        RECT 0.845 2.320 1.015 3.245 ;
        RECT 3.275 2.320 3.445 3.245 ;
        RECT 4.745 2.320 4.915 3.245 ;
        RECT 1.385 2.345 1.555 3.245 ;
        RECT 2.285 2.345 2.455 3.245 ;
        RECT 0.000 3.245 5.760 3.415 ;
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
        RECT 5.435 -0.085 5.605 0.085 ;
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
        RECT 5.435 3.245 5.605 3.415 ;
  END
END GPC_1

END LIBRARY
