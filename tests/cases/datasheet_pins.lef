VERSION 5.7 ;
MACRO block
  CLASS BLOCK ;
  SIZE 100.000 BY 50.000 ;
  PIN vss
    PORT
      LAYER TopMetal1 ;
        RECT 0.000 0.000 100.000 2.000 ;
    END
  END vss
  PIN out
    PORT
      LAYER Metal3 ;
        RECT 0.000 20.000 2.000 22.000 ;
      LAYER Metal4 ;
        RECT 0.000 30.000 2.000 32.000 ;
    END
  END out
  PIN inp
    PORT
      LAYER Metal3 ;
        RECT 98.000 10.000 100.000 11.000 ;
    END
  END inp
  PIN pd
    PORT
      LAYER Metal2 ;
        RECT 40.000 49.000 41.000 50.000 ;
    END
  END pd
  OBS
      LAYER Metal5 ;
        RECT 10.000 10.000 20.000 20.000 ;
  END
END block
