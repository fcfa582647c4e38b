# written by ubchain build from the layout of TIEHL; do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO TIEHL
  CLASS CORE ;
  FOREIGN TIEHL ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.440 BY 3.330 ;
  SYMMETRY X Y ;
  SITE ubchain_site ;
  PIN HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.1664 ;
    PORT
      LAYER li1 ;
        RECT 0.865 1.210 1.285 1.380 ;
        RECT 0.865 1.380 1.035 1.950 ;
        RECT 0.595 1.950 1.035 2.120 ;
        RECT 0.595 2.120 0.765 2.670 ;
    END
  END HI
  PIN LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.1092 ;
    PORT
      LAYER li1 ;
        RECT 0.655 0.440 0.825 0.840 ;
        RECT 0.385 0.840 0.825 1.010 ;
        RECT 0.385 1.010 0.555 1.580 ;
        RECT 0.155 1.580 0.555 1.750 ;
    END
  END LO
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 1.440 3.570 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.440 0.240 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.665 1.440 3.330 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 1.440 1.665 ;
    END
  END VNB
  OBS
    LAYER li1 ;
        RECT 0.000 -0.085 1.440 0.085 ;
        RECT 1.075 0.085 1.245 0.655 ;
        RECT 0.175 2.345 0.345 3.245 ;
        RECT 0.000 3.245 1.440 3.415 ;
    LAYER mcon ;
        RECT 0.155 -0.085 0.325 0.085 ;
        RECT 0.635 -0.085 0.805 0.085 ;
        RECT 1.115 -0.085 1.285 0.085 ;
        RECT 0.155 3.245 0.325 3.415 ;
        RECT 0.635 3.245 0.805 3.415 ;
        RECT 1.115 3.245 1.285 3.415 ;
  END
END TIEHL

END LIBRARY
