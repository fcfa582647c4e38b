# written by ubchain build from the layout of BUF_2; do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO BUF_2
  CLASS CORE ;
  FOREIGN BUF_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.400 BY 3.330 ;
  SYMMETRY X Y ;
  SITE ubchain_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.2625 ;
    PORT
      LAYER li1 ;
        RECT 2.075 1.210 2.245 1.750 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.5775 ;
    PORT
      LAYER li1 ;
        RECT 0.875 0.680 1.045 1.010 ;
        RECT 0.155 0.840 0.875 1.010 ;
        RECT 0.155 1.010 0.325 1.950 ;
        RECT 0.155 1.950 0.875 2.120 ;
        RECT 0.875 1.950 1.045 2.280 ;
    END
  END X
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 2.400 3.570 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 2.400 0.240 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.665 2.400 3.330 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 2.400 1.665 ;
    END
  END VNB
  OBS
    LAYER li1 ;
        RECT 0.000 -0.085 2.400 0.085 ;
        RECT 0.425 0.085 0.595 0.655 ;
        RECT 1.355 0.085 1.525 0.655 ;
        RECT 1.805 0.680 1.975 1.010 ;
        RECT 1.355 0.840 1.805 1.010 ;
        RECT 1.355 1.010 1.525 1.950 ;
        RECT 0.875 1.210 1.045 1.580 ;
        RECT 0.875 1.580 1.355 1.750 ;
        RECT 1.355 1.950 1.805 2.120 ;
        RECT 1.805 1.950 1.975 2.280 ;
        RECT 0.425 2.320 0.595 3.245 ;
        RECT 1.355 2.320 1.525 3.245 ;
        RECT 0.000 3.245 2.400 3.415 ;
    LAYER mcon ;
        RECT 0.155 -0.085 0.325 0.085 ;
        RECT 0.635 -0.085 0.805 0.085 ;
        RECT 1.115 -0.085 1.285 0.085 ;
        RECT 1.595 -0.085 1.765 0.085 ;
        RECT 2.075 -0.085 2.245 0.085 ;
        RECT 0.155 3.245 0.325 3.415 ;
        RECT 0.635 3.245 0.805 3.415 ;
        RECT 1.115 3.245 1.285 3.415 ;
        RECT 1.595 3.245 1.765 3.415 ;
        RECT 2.075 3.245 2.245 3.415 ;
  END
END BUF_2

END LIBRARY
