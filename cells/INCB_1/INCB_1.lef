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
    ANTENNAGATEAREA 0.3810 ;
    PORT
      LAYER li1 ;
        RECT 3.515 1.210 3.875 1.380 ;
        RECT 3.705 1.380 3.875 1.750 ;
      LAYER met1 ;
        RECT 1.745 1.180 3.935 1.410 ;
    END
  END A
  PIN CI
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.3810 ;
    PORT
      LAYER li1 ;
        RECT 2.285 1.210 2.455 1.950 ;
        RECT 2.075 1.950 2.455 2.120 ;
    END
  END CI
  PIN S
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.3614 ;
    PORT
      LAYER li1 ;
        RECT 0.175 0.570 0.345 2.470 ;
        RECT 0.155 0.840 0.175 2.120 ;
    END
  END S
  PIN CO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.5226 ;
    PORT
      LAYER li1 ;
        RECT 4.395 0.680 4.565 0.840 ;
        RECT 4.395 0.840 4.695 1.010 ;
        RECT 4.525 1.010 4.695 1.950 ;
        RECT 4.395 1.950 4.695 2.120 ;
        RECT 4.395 2.120 4.565 2.470 ;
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
        RECT 0.595 0.085 0.765 0.655 ;
        RECT 2.045 0.085 2.215 0.655 ;
        RECT 3.945 0.085 4.115 0.655 ;
        RECT 1.115 0.440 1.285 0.840 ;
        RECT 1.565 0.440 1.735 0.840 ;
        RECT 2.495 0.440 2.665 1.010 ;
        RECT 3.015 0.680 3.185 0.840 ;
        RECT 0.845 0.840 1.285 1.010 ;
        RECT 1.565 0.840 2.495 1.010 ;
        RECT 2.835 0.840 3.185 1.010 ;
        RECT 0.845 1.010 1.015 2.120 ;
        RECT 2.835 1.010 3.005 1.950 ;
        RECT 1.325 1.210 1.495 1.750 ;
        RECT 1.805 1.210 1.975 1.750 ;
        RECT 4.185 1.210 4.355 1.750 ;
        RECT 1.015 1.950 1.735 2.120 ;
        RECT 2.835 1.950 3.465 2.120 ;
        RECT 3.465 1.950 3.635 2.470 ;
        RECT 1.565 2.120 1.735 2.890 ;
        RECT 0.595 2.320 0.765 3.245 ;
        RECT 3.015 2.320 3.185 3.245 ;
        RECT 3.945 2.320 4.115 3.245 ;
        RECT 1.115 2.625 1.285 3.245 ;
        RECT 2.495 2.625 2.665 3.245 ;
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
        RECT 1.805 1.210 1.975 1.380 ;
        RECT 3.705 1.210 3.875 1.380 ;
        RECT 1.325 1.580 1.495 1.750 ;
        RECT 2.835 1.580 3.005 1.750 ;
        RECT 4.185 1.580 4.355 1.750 ;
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
        RECT 1.265 1.550 4.415 1.780 ;
  END
END INCB_1

END LIBRARY
