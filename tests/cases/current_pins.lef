# Test input of the LEF pin reader, with made-up macros.
VERSION 5.8 ;

MACRO NARROW_FIRST
  CLASS CORE ;
  SIZE 0.54 BY 0.27 ;
  PIN A
    DIRECTION INPUT ;
    PORT
      LAYER M1 ;
        RECT 0.018 0.027 0.036 0.243 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER M1 ;
        RECT 0.100 0.027 0.118 0.243 ;
        RECT 0.100 0.027 0.400 0.063 ;
      LAYER M2 ;
        RECT 0.100 0.072 0.500 0.126 ;
    END
  END Y
END NARROW_FIRST

MACRO NARROW_LAST
  CLASS CORE ;
  SIZE 0.54 BY 0.27 ;
  PIN Y
    DIRECTION OUTPUT ;
    PORT
      LAYER M1 ;
        RECT 0.100 0.027 0.400 0.063 ;
        RECT 0.100 0.027 0.118 0.243 ;
    END
  END Y
END NARROW_LAST

MACRO NO_SHAPE
  CLASS CORE ;
  SIZE 0.54 BY 0.27 ;
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
    END
  END Y
END NO_SHAPE

MACRO POLYGON_PIN
  CLASS CORE ;
  SIZE 0.54 BY 0.27 ;
  PIN Y
    DIRECTION OUTPUT ;
    PORT
      LAYER M1 ;
        POLYGON 0.1 0.027 0.4 0.027 0.4 0.063 0.1 0.063 ;
    END
  END Y
END POLYGON_PIN

END LIBRARY
