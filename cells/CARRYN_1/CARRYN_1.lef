# written by ubchain build from the layout of CARRYN_1; do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO CARRYN_1
  CLASS CORE ;
  FOREIGN CARRYN_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.840 BY 3.330 ;
  SYMMETRY X Y ;
  SITE ubchain_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.5430 ;
    PORT
      LAYER li1 ;
        RECT 0.635 1.210 0.805 1.750 ;
      LAYER met1 ;
        RECT 0.575 1.550 2.305 1.780 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.5430 ;
    PORT
      LAYER li1 ;
        RECT 1.115 1.210 1.285 1.750 ;
    END
  END B
  PIN CI
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.2715 ;
    PORT
      LAYER li1 ;
        RECT 2.555 1.210 2.725 1.750 ;
    END
  END CI
  PIN CON
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.5973 ;
    PORT
      LAYER li1 ;
        RECT 2.235 0.370 3.685 0.540 ;
        RECT 3.515 0.540 3.685 2.790 ;
        RECT 2.235 2.790 3.685 2.960 ;
    END
  END CON
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 3.840 3.570 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 3.840 0.240 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.665 3.840 3.330 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 3.840 1.665 ;
    END
  END VNB
  OBS
    LAYER li1 ;
        RECT 0.000 -0.085 3.840 0.085 ;
        RECT 0.425 0.085 0.595 1.000 ;
        RECT 1.275 0.085 1.605 0.540 ;
        RECT 0.795 0.810 3.015 0.980 ;
        RECT 2.075 1.210 2.245 1.750 ;
        RECT 0.795 1.920 3.015 2.090 ;
        RECT 0.425 1.975 0.595 3.245 ;
        RECT 1.275 2.790 1.605 3.245 ;
        RECT 0.000 3.245 3.840 3.415 ;
    LAYER mcon ;
        RECT 0.155 -0.085 0.325 0.085 ;
        RECT 0.635 -0.085 0.805 0.085 ;
        RECT 1.115 -0.085 1.285 0.085 ;
        RECT 1.595 -0.085 1.765 0.085 ;
        RECT 2.075 -0.085 2.245 0.085 ;
        RECT 2.555 -0.085 2.725 0.085 ;
        RECT 3.035 -0.085 3.205 0.085 ;
        RECT 3.515 -0.085 3.685 0.085 ;
        RECT 0.635 1.580 0.805 1.750 ;
        RECT 2.075 1.580 2.245 1.750 ;
        RECT 0.155 3.245 0.325 3.415 ;
        RECT 0.635 3.245 0.805 3.415 ;
        RECT 1.115 3.245 1.285 3.415 ;
        RECT 1.595 3.245 1.765 3.415 ;
        RECT 2.075 3.245 2.245 3.415 ;
        RECT 2.555 3.245 2.725 3.415 ;
        RECT 3.035 3.245 3.205 3.415 ;
        RECT 3.515 3.245 3.685 3.415 ;
  END
END CARRYN_1

END LIBRARY
