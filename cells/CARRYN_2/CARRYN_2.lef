# written by ubchain build from the layout of CARRYN_2; do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO CARRYN_2
  CLASS CORE ;
  FOREIGN CARRYN_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.760 BY 3.330 ;
  SYMMETRY X Y ;
  SITE ubchain_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.0860 ;
    PORT
      LAYER li1 ;
        RECT 0.565 1.210 0.735 1.580 ;
        RECT 0.565 1.580 0.805 1.750 ;
      LAYER met1 ;
        RECT 0.505 1.550 5.255 1.780 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.0860 ;
    PORT
      LAYER li1 ;
        RECT 1.045 1.210 1.285 1.380 ;
        RECT 1.045 1.380 1.215 1.750 ;
      LAYER met1 ;
        RECT 0.985 1.180 4.775 1.410 ;
    END
  END B
  PIN CI
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.5430 ;
    PORT
      LAYER li1 ;
        RECT 1.595 0.470 1.765 1.750 ;
      LAYER met1 ;
        RECT 1.535 0.440 4.225 0.670 ;
    END
  END CI
  PIN CON
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.5204 ;
    PORT
      LAYER li1 ;
        RECT 1.935 0.680 2.105 0.840 ;
        RECT 3.615 0.680 3.785 1.010 ;
        RECT 1.935 0.840 3.615 1.010 ;
        RECT 2.505 1.010 2.675 1.950 ;
        RECT 1.935 1.950 3.615 2.120 ;
        RECT 3.615 1.950 3.785 2.280 ;
        RECT 1.935 2.120 2.105 2.280 ;
    END
  END CON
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
        RECT 0.805 0.085 0.975 0.655 ;
        RECT 2.715 0.085 2.885 0.655 ;
        RECT 4.785 0.085 4.955 0.655 ;
        RECT 3.995 0.470 4.165 1.750 ;
        RECT 0.355 0.680 0.525 0.840 ;
        RECT 1.255 0.680 1.425 1.010 ;
        RECT 4.335 0.680 4.505 0.840 ;
        RECT 5.235 0.680 5.405 1.010 ;
        RECT 0.355 0.840 1.255 1.010 ;
        RECT 4.335 0.840 5.235 1.010 ;
        RECT 2.075 1.210 2.245 1.750 ;
        RECT 2.925 1.210 3.095 1.750 ;
        RECT 3.405 1.210 3.575 1.580 ;
        RECT 4.475 1.210 4.715 1.380 ;
        RECT 5.025 1.210 5.195 1.580 ;
        RECT 4.545 1.380 4.715 1.750 ;
        RECT 3.405 1.580 3.685 1.750 ;
        RECT 4.955 1.580 5.195 1.750 ;
        RECT 0.355 1.950 1.255 2.120 ;
        RECT 1.255 1.950 1.425 2.280 ;
        RECT 4.335 1.950 5.235 2.120 ;
        RECT 5.235 1.950 5.405 2.280 ;
        RECT 0.355 2.120 0.525 2.280 ;
        RECT 4.335 2.120 4.505 2.280 ;
        RECT 0.805 2.320 0.975 3.245 ;
        RECT 2.715 2.320 2.885 3.245 ;
        RECT 4.785 2.320 4.955 3.245 ;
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
        RECT 1.595 0.470 1.765 0.640 ;
        RECT 3.995 0.470 4.165 0.640 ;
        RECT 1.045 1.210 1.215 1.380 ;
        RECT 2.925 1.210 3.095 1.380 ;
        RECT 4.545 1.210 4.715 1.380 ;
        RECT 0.565 1.580 0.735 1.750 ;
        RECT 2.075 1.580 2.245 1.750 ;
        RECT 3.405 1.580 3.575 1.750 ;
        RECT 5.025 1.580 5.195 1.750 ;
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
END CARRYN_2

END LIBRARY
