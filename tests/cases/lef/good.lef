VERSION 5.7 ;
MACRO good
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  SIZE 20.000 BY 10.000 ;
  PIN a
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 4.850 0.500 5.150 ;
    END
  END a
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal5 ;
        RECT 19.500 4.500 20.000 5.500 ;
    END
  END vdd
  OBS
      LAYER Metal1 ;
        RECT 0.000 0.000 20.000 10.000 ;
      LAYER Metal2 ;
        RECT 0.000 0.000 20.000 10.000 ;
      LAYER Metal3 ;
        RECT 0.000 0.000 20.000 4.550 ;
        RECT 0.000 5.450 20.000 10.000 ;
        RECT 0.800 4.550 20.000 5.450 ;
      LAYER Metal4 ;
        RECT 0.000 0.000 20.000 10.000 ;
      LAYER Metal5 ;
        RECT 0.000 0.000 20.000 4.200 ;
        RECT 0.000 5.800 20.000 10.000 ;
        RECT 0.000 4.200 19.200 5.800 ;
  END
END good
END LIBRARY
