# written by ubchain build from the layout of INCB_1; do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO INCB_1
  CLASS CORE ;
  FOREIGN INCB_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 4.800 BY 3.330 ;
  SYMMETRY X Y ;
  SITE ubchain_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.3255 ;
    PORT
      LAYER li1 ;
        RECT 1.085 0.840 1.285 1.010 ;
        RECT 1.085 1.010 1.255 1.210 ;
        RECT 1.005 1.210 1.335 1.380 ;
    END
  END A
  PIN CI
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.3660 ;
    PORT
      LAYER li1 ;
        RECT 0.425 1.210 0.595 1.580 ;
        RECT 0.595 1.210 0.805 1.380 ;
        RECT 1.805 1.210 1.975 1.750 ;
        RECT 0.425 1.580 1.805 1.750 ;
    END
  END CI
  PIN S
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.2790 ;
    PORT
      LAYER li1 ;
        RECT 3.955 0.440 4.125 1.010 ;
        RECT 3.515 0.840 3.955 1.010 ;
        RECT 3.515 1.010 3.685 1.950 ;
        RECT 3.505 1.950 3.685 2.120 ;
        RECT 3.505 2.120 3.675 2.770 ;
    END
  END S
  PIN CO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.4680 ;
    PORT
      LAYER li1 ;
        RECT 2.955 0.670 3.125 1.010 ;
        RECT 3.125 0.840 3.335 1.010 ;
        RECT 3.165 1.010 3.335 1.950 ;
        RECT 2.955 1.950 3.125 2.280 ;
        RECT 3.125 1.950 3.335 2.120 ;
    END
  END CO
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
        RECT 0.215 0.085 0.385 0.655 ;
        RECT 1.085 0.085 1.255 0.655 ;
        RECT 2.535 0.085 2.705 0.655 ;
        RECT 3.505 0.085 3.675 0.655 ;
        RECT 4.405 0.085 4.575 0.655 ;
        RECT 0.635 0.440 0.805 1.010 ;
        RECT 2.015 0.680 2.185 0.840 ;
        RECT 0.085 0.840 0.635 1.010 ;
        RECT 2.015 0.840 2.455 1.010 ;
        RECT 0.085 1.010 0.255 1.950 ;
        RECT 2.285 1.010 2.455 1.950 ;
        RECT 4.195 1.210 4.365 1.750 ;
        RECT 0.085 1.950 0.385 2.120 ;
        RECT 1.565 1.950 1.735 2.670 ;
        RECT 1.735 1.950 2.455 2.120 ;
        RECT 0.215 2.120 0.385 2.890 ;
        RECT 2.015 2.320 2.185 3.245 ;
        RECT 2.535 2.320 2.705 3.245 ;
        RECT 4.405 2.320 4.575 3.245 ;
        RECT 1.085 2.625 1.255 3.245 ;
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
        RECT 4.195 1.580 4.365 1.750 ;
        RECT 0.215 2.690 0.385 2.860 ;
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
        RECT 4.165 1.520 4.395 2.890 ;
        RECT 0.155 2.660 4.165 2.890 ;
  END
END INCB_1

END LIBRARY
