# written by ubchain build from the layout of INV_4; do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO INV_4
  CLASS CORE ;
  FOREIGN INV_4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.400 BY 3.330 ;
  SYMMETRY X Y ;
  SITE ubchain_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.0860 ;
    PORT
      LAYER li1 ;
        RECT 0.635 1.210 0.805 1.750 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.1946 ;
    PORT
      LAYER li1 ;
        RECT 0.635 0.680 0.805 0.840 ;
        RECT 1.595 0.680 1.765 2.280 ;
        RECT 0.635 0.840 1.595 1.010 ;
        RECT 0.635 1.950 1.595 2.120 ;
        RECT 0.635 2.120 0.805 2.280 ;
    END
  END Y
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
        RECT 0.185 0.085 0.355 0.655 ;
        RECT 1.115 0.085 1.285 0.655 ;
        RECT 2.045 0.085 2.215 0.655 ;
        RECT 0.185 2.320 0.355 3.245 ;
        RECT 1.115 2.320 1.285 3.245 ;
        RECT 2.045 2.320 2.215 3.245 ;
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
END INV_4

END LIBRARY
