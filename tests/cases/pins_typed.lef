VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO typed
  CLASS BLOCK ;
  FOREIGN typed ;
  ORIGIN 0.000 0.000 ;
  SIZE 40.000 BY 40.000 ;
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER TopMetal1 ;
        RECT 2.000 0.000 3.000 1.000 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER TopMetal1 ;
        RECT 5.000 0.000 6.000 1.000 ;
    END
  END vss
  PIN inp
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 8.000 0.000 9.000 1.000 ;
    END
  END inp
  PIN sense
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 11.000 0.000 12.000 1.000 ;
    END
  END sense
  PIN out
    DIRECTION OUTPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 14.000 0.000 15.000 1.000 ;
    END
  END out
  PIN pd
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 17.000 0.000 18.000 1.000 ;
    END
  END pd
  PIN itest
    DIRECTION OUTPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 20.000 0.000 21.000 1.000 ;
    END
  END itest
  PIN trim3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 23.000 0.000 24.000 1.000 ;
    END
  END trim3
  PIN trim2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 26.000 0.000 27.000 1.000 ;
    END
  END trim2
  PIN trim1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 29.000 0.000 30.000 1.000 ;
    END
  END trim1
  PIN trim0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 32.000 0.000 33.000 1.000 ;
    END
  END trim0
END typed
END LIBRARY
