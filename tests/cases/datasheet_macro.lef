VERSION 5.7 ;
MACRO colpreamp
  CLASS BLOCK ;
  SIZE 64.000 BY 280.000 ;
  PIN vdda
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met5 ;
        RECT 0.000 5.400 64.000 9.800 ;
    END
  END vdda
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met5 ;
        RECT 0.000 0.600 64.000 3.800 ;
        RECT 0.000 277.000 64.000 280.000 ;
    END
  END vss
  PIN vin
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER met3 ;
        RECT 9.030 272.000 11.030 280.000 ;
    END
  END vin
  PIN vout
    DIRECTION OUTPUT ;
    USE ANALOG ;
    PORT
      LAYER met3 ;
        RECT 59.800 0.000 60.600 36.560 ;
    END
  END vout
  PIN vref
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT 0.000 0.600 64.000 2.600 ;
    END
  END vref
END colpreamp
