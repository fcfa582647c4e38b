# pin A of each macro is checked for access points by tests/test_template.py
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

# li1 centred 0.005 off the first li1 track
MACRO OFF_TRACK
  CLASS CORE ;
  SIZE 0.960 BY 3.330 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.160 1.210 0.330 1.750 ;
    END
  END A
END OFF_TRACK

# the same li1 on the track, crossing two met1 tracks
MACRO ON_TRACK
  CLASS CORE ;
  SIZE 0.960 BY 3.330 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.155 1.210 0.325 1.750 ;
    END
  END A
END ON_TRACK

# the contact square needs both li1 rectangles
MACRO SPLIT
  CLASS CORE ;
  SIZE 0.960 BY 3.330 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.155 1.210 0.325 1.300 ;
        RECT 0.155 1.300 0.325 1.380 ;
    END
  END A
END SPLIT

# the only track point is 0.01 too close to the met1 of pin B
MACRO BLOCKED
  CLASS CORE ;
  SIZE 0.960 BY 3.330 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.155 1.210 0.325 1.380 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.635 1.210 0.805 1.750 ;
      LAYER met1 ;
        RECT 0.000 1.540 0.960 1.780 ;
    END
  END B
END BLOCKED

# as BLOCKED, with the met1 in the obstructions
MACRO BLOCKED_OBS
  CLASS CORE ;
  SIZE 0.960 BY 3.330 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.155 1.210 0.325 1.380 ;
    END
  END A
  OBS
    LAYER met1 ;
        RECT 0.000 1.540 0.960 1.780 ;
  END
END BLOCKED_OBS

# the met1 of pin B is exactly m1.2 from the mcon's met1 enclosure, which is legal
MACRO AT_SPACING
  CLASS CORE ;
  SIZE 0.960 BY 3.330 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.155 1.210 0.325 1.380 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.635 1.210 0.805 1.750 ;
      LAYER met1 ;
        RECT 0.000 1.550 0.960 1.780 ;
    END
  END B
END AT_SPACING

END LIBRARY
