# as two_tracks.lef, with a met1 obstruction 0.139 um right of the L1M1_PR pad on the track at 1.295
VERSION 5.8 ;
MACRO CASE_GAP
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
      RECT 1.004 1.180 1.440 1.410 ;
  END
END CASE_GAP
END LIBRARY
