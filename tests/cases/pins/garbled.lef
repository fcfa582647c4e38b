# as one_track.lef, with a RECT of three numbers
VERSION 5.8 ;
MACRO CASE_GARBLED
  SIZE 1.440 BY 3.330 ;
  PIN A
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.635 0.840 0.805 ;
    END
  END A
END CASE_GARBLED
END LIBRARY
