LAYER met2
  TYPE ROUTING ;
  RESISTANCE RPERSQ 0.125 ;
END met2
LAYER met3
  TYPE ROUTING ;
  RESISTANCE RPERSQ 0.047 ;
END met3
LAYER met5
  TYPE ROUTING ;
  RESISTANCE RPERSQ 0.0285 ;
END met5
