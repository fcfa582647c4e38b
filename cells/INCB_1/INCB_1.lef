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
    ANTENNAGATEAREA 0.5070 ;
    PORT
      LAYER li1 ;
        RECT 0.995 1.210 1.165 1.750 ;
        RECT 2.705 1.210 3.035 1.380 ;
        RECT 4.465 1.210 4.645 1.750 ;
      LAYER met1 ;
        RECT 4.435 1.150 4.665 1.440 ;
        RECT 0.935 1.180 4.435 1.410 ;
    END
  END A
  PIN CI
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.4920 ;
    PORT
      LAYER li1 ;
        RECT 2.305 1.210 2.475 1.580 ;
        RECT 3.785 1.210 3.955 1.750 ;
        RECT 2.305 1.580 3.785 1.750 ;
        RECT 2.555 1.750 2.725 2.120 ;
    END
  END CI
  PIN S
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.2520 ;
    PORT
      LAYER li1 ;
        RECT 3.545 0.440 3.715 1.010 ;
        RECT 3.715 0.840 4.295 1.010 ;
        RECT 4.125 1.010 4.295 1.950 ;
        RECT 3.995 1.950 4.295 2.120 ;
        RECT 3.995 2.120 4.165 2.890 ;
    END
  END S
  PIN CO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.4940 ;
    PORT
      LAYER li1 ;
        RECT 0.175 0.680 0.345 2.280 ;
        RECT 0.155 0.840 0.175 2.120 ;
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
        RECT 0.660 0.085 0.830 0.655 ;
        RECT 2.145 0.085 2.315 0.655 ;
        RECT 3.045 0.085 3.215 0.655 ;
        RECT 4.415 0.085 4.585 0.655 ;
        RECT 2.570 0.440 2.740 0.840 ;
        RECT 1.625 0.680 1.795 1.010 ;
        RECT 0.515 0.840 1.625 1.010 ;
        RECT 1.965 0.840 3.205 1.010 ;
        RECT 3.205 0.840 3.375 1.210 ;
        RECT 0.515 1.010 0.685 1.950 ;
        RECT 1.965 1.010 2.135 1.950 ;
        RECT 3.205 1.210 3.535 1.380 ;
        RECT 0.515 1.950 1.175 2.120 ;
        RECT 1.175 1.950 1.345 2.570 ;
        RECT 1.965 1.950 2.315 2.120 ;
        RECT 2.145 2.120 2.315 2.890 ;
        RECT 0.660 2.320 0.830 3.245 ;
        RECT 1.625 2.320 1.795 3.245 ;
        RECT 3.045 2.625 3.215 3.245 ;
        RECT 3.545 2.625 3.715 2.955 ;
        RECT 4.415 2.625 4.585 2.955 ;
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
        RECT 0.995 1.210 1.165 1.380 ;
        RECT 2.785 1.210 2.955 1.380 ;
        RECT 4.465 1.210 4.635 1.380 ;
        RECT 3.545 2.690 3.715 2.860 ;
        RECT 4.415 2.690 4.585 2.860 ;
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
        RECT 3.485 2.660 4.645 2.890 ;
  END
END INCB_1

END LIBRARY
