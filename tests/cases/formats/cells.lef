VERSION 5.7 ;
BUSBITCHARS "[]" ;
# a comment line
SITE unit
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 3.33 ;
END unit
MACRO test_buffer
  CLASS CORE ;
  SIZE 1.44 BY 3.33 ;
  SITE unit ;
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.1 0.1 0.3 0.5 ;
    END
  END X
  PIN A
    DIRECTION INPUT ;
    PORT
      LAYER li1 ;
        RECT 0.5 0.1 0.7 0.5 ;
    END
  END A
  OBS
    LAYER li1 ;
      RECT 0.9 0.1 1.1 0.5 ;
  END
END test_buffer
END LIBRARY
