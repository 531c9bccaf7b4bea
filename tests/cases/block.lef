VERSION 5.7 ;
  BUSBITCHARS "[]" ;
MACRO other
  CLASS BLOCK ;
  SIZE 1.000 BY 1.000 ;
END other
MACRO block
  CLASS BLOCK ;
  FOREIGN block ;
  ORIGIN 2.000 1.000 ;
  SIZE 40.000 BY 20.000 ;
  PIN rfin
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal1 ;
        RECT -2.000 4.000 1.000 6.000 ;
    END
  END rfin
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal2 ;
        RECT 10.000 -1.000 12.000 1.000 ;
      LAYER Metal5 ;
        RECT 10.000 17.000 12.000 19.000 ;
    END
  END vss
  OBS
      LAYER Metal1 ;
        RECT -2.000 -1.000 38.000 19.000 ;
  END
END block
END LIBRARY
