# as one_track.lef, cut short before the macro ends
VERSION 5.8 ;
MACRO CASE_CUT
  SIZE 1.440 BY 3.330 ;
  PIN A
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.635 0.840 0.805 1.010 ;
    END
  END A
