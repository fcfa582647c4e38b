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
        RECT 0.635 1.210 0.805 1.580 ;
        RECT 2.075 1.210 2.245 1.750 ;
        RECT 0.635 1.580 2.075 1.750 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.5430 ;
    PORT
      LAYER li1 ;
        RECT 1.595 0.840 1.765 1.210 ;
        RECT 1.515 1.210 1.845 1.380 ;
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
        RECT 2.315 0.680 2.485 1.010 ;
        RECT 2.485 0.840 3.685 1.010 ;
        RECT 3.515 1.010 3.685 2.120 ;
        RECT 2.315 1.950 2.485 2.280 ;
        RECT 2.485 1.950 3.515 2.120 ;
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
        RECT 0.425 0.085 0.595 0.655 ;
        RECT 1.355 0.085 1.525 0.655 ;
        RECT 0.875 0.325 1.045 0.655 ;
        RECT 2.765 0.325 2.935 0.655 ;
        RECT 0.425 2.320 0.595 3.245 ;
        RECT 0.875 2.320 1.045 2.990 ;
        RECT 1.355 2.320 1.525 3.245 ;
        RECT 2.765 2.320 2.935 2.990 ;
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
        RECT 0.875 0.470 1.045 0.640 ;
        RECT 2.765 0.470 2.935 0.640 ;
        RECT 0.875 2.690 1.045 2.860 ;
        RECT 2.765 2.690 2.935 2.860 ;
        RECT 0.155 3.245 0.325 3.415 ;
        RECT 0.635 3.245 0.805 3.415 ;
        RECT 1.115 3.245 1.285 3.415 ;
        RECT 1.595 3.245 1.765 3.415 ;
        RECT 2.075 3.245 2.245 3.415 ;
        RECT 2.555 3.245 2.725 3.415 ;
        RECT 3.035 3.245 3.205 3.415 ;
        RECT 3.515 3.245 3.685 3.415 ;
    LAYER met1 ;
        RECT 0.815 0.440 2.995 0.670 ;
        RECT 0.815 2.660 2.995 2.890 ;
  END
END CARRYN_1

END LIBRARY
