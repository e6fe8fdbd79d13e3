VERSION 5.7 ;
MACRO colpreamp
  CLASS BLOCK ;
  SIZE 32.000 BY 500.000 ;
  SYMMETRY X Y ;
  PIN vdda
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met5 ;
        RECT 0.000 5.400 32.000 9.800 ;
    END
    PORT
      LAYER met5 ;
        RECT 0.000 497.000 32.000 500.000 ;
    END
    PORT
      LAYER met4 ;
        RECT 10.000 0.000 12.000 9.800 ;
    END
  END vdda
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met5 ;
        RECT 0.000 0.600 32.000 3.800 ;
    END
    PORT
      LAYER met5 ;
        RECT 0.000 492.400 32.000 495.400 ;
    END
    PORT
      LAYER met4 ;
        RECT 14.000 0.000 16.000 3.800 ;
    END
  END vss
  PIN vin
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER met3 ;
        RECT 9.030 493.200 11.030 500.000 ;
    END
  END vin
  PIN vout
    DIRECTION OUTPUT ;
    USE ANALOG ;
    PORT
      LAYER met3 ;
        RECT 27.800 0.000 28.600 36.560 ;
    END
  END vout
  PIN vref
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT 0.000 0.600 32.000 2.600 ;
    END
    PORT
      LAYER met4 ;
        RECT 20.000 0.000 21.000 2.600 ;
    END
  END vref
  PIN ibias
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER met3 ;
        RECT 5.620 0.000 6.120 11.000 ;
    END
  END ibias
END colpreamp
END LIBRARY
