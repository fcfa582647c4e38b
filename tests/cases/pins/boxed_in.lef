# as two_tracks.lef, with met1 obstructions 0.145 um either side of the L1M1_PR pad on the track at
# 1.295: the pad fits, but neither M1M2_PR nor a wire along the track can leave it
VERSION 5.8 ;
MACRO CASE_BOXED
  CLASS CORE ;
  SIZE 1.440 BY 3.330 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.635 0.840 0.805 1.380 ;
    END
  END A
  OBS
    LAYER met1 ;
      RECT 0.000 1.180 0.430 1.410 ;
      RECT 1.010 1.180 1.440 1.410 ;
  END
END CASE_BOXED
END LIBRARY
