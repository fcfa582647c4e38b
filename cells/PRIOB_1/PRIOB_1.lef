# written by ubchain build from the layout of PRIOB_1; do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO PRIOB_1
  CLASS CORE ;
  FOREIGN PRIOB_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.760 BY 3.330 ;
  SYMMETRY X Y ;
  SITE ubchain_site ;
  PIN REQ
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.2520 ;
    PORT
      LAYER li1 ;
        RECT 3.515 0.840 3.685 1.210 ;
        RECT 3.515 1.210 3.695 1.380 ;
        RECT 3.525 1.380 3.695 1.750 ;
    END
  END REQ
  PIN EN_IN
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.3810 ;
    PORT
      LAYER li1 ;
        RECT 2.075 1.210 2.245 1.750 ;
    END
  END EN_IN
  PIN GRANT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.2756 ;
    PORT
      LAYER li1 ;
        RECT 5.125 0.440 5.295 0.840 ;
        RECT 5.125 0.840 5.605 1.010 ;
        RECT 5.435 1.010 5.605 1.950 ;
        RECT 5.125 1.950 5.605 2.120 ;
        RECT 5.125 2.120 5.295 2.670 ;
    END
  END GRANT
  PIN EN_OUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.5226 ;
    PORT
      LAYER li1 ;
        RECT 0.295 0.680 0.465 0.840 ;
        RECT 0.085 0.840 0.465 1.010 ;
        RECT 0.085 1.010 0.255 1.950 ;
        RECT 0.085 1.950 0.465 2.120 ;
        RECT 0.295 2.120 0.465 2.470 ;
    END
  END EN_OUT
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
        RECT 0.745 0.085 0.915 0.655 ;
        RECT 3.525 0.085 3.695 0.655 ;
        RECT 4.705 0.085 4.875 0.655 ;
        RECT 2.395 0.440 2.565 1.010 ;
        RECT 3.975 0.440 4.145 2.890 ;
        RECT 1.875 0.680 2.045 1.010 ;
        RECT 1.325 0.840 1.875 1.010 ;
        RECT 2.565 0.840 3.115 1.010 ;
        RECT 1.325 1.010 1.495 2.470 ;
        RECT 2.945 1.010 3.115 2.890 ;
        RECT 0.505 1.210 0.675 1.750 ;
        RECT 0.985 1.210 1.155 1.750 ;
        RECT 4.915 1.210 5.085 1.750 ;
        RECT 0.745 2.320 0.915 3.245 ;
        RECT 1.875 2.320 2.045 3.245 ;
        RECT 4.705 2.345 4.875 3.245 ;
        RECT 2.395 2.625 2.565 3.245 ;
        RECT 3.525 2.625 3.695 3.245 ;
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
        RECT 0.985 1.210 1.155 1.380 ;
        RECT 3.975 1.210 4.145 1.380 ;
        RECT 0.505 1.580 0.675 1.750 ;
        RECT 1.325 1.580 1.495 1.750 ;
        RECT 2.945 1.580 3.115 1.750 ;
        RECT 4.915 1.580 5.085 1.750 ;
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
    LAYER met1 ;
        RECT 0.925 1.180 4.205 1.410 ;
        RECT 0.445 1.550 1.555 1.780 ;
        RECT 2.885 1.550 5.145 1.780 ;
  END
END PRIOB_1

END LIBRARY
