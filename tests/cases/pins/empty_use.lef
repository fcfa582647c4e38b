# a USE line with no use
VERSION 5.8 ;
MACRO CASE_TWO
  CLASS CORE ;
  SIZE 1.440 BY 3.330 ;
  PIN A
    DIRECTION INPUT ;
    USE ;
    PORT
      LAYER li1 ;
        RECT 0.635 0.840 0.805 1.380 ;
    END
  END A
END CASE_TWO
END LIBRARY
