# a pin strip over the track at 0.925 only, and no USE line
VERSION 5.8 ;
MACRO CASE_NO_USE
  CLASS CORE ;
  SIZE 1.440 BY 3.330 ;
  PIN A
    DIRECTION INPUT ;
    PORT
      LAYER li1 ;
        RECT 0.635 0.840 0.805 1.010 ;
    END
  END A
END CASE_NO_USE
END LIBRARY
