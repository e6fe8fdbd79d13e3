LAYER met1
  TYPE ROUTING ;
  RESISTANCE RPERSQ 0.125 ;
END met1
LAYER via
  TYPE CUT ;
  WIDTH 0.15 ;
  SPACING 0.17 ;
  ENCLOSURE BELOW 0.055 0.085 ;
  ENCLOSURE ABOVE 0.055 0.085 ;
  RESISTANCE 4.50 ;
END via
LAYER met2
  TYPE ROUTING ;
  WIDTH 0.14 ;
  RESISTANCE RPERSQ 0.125 ;
END met2
LAYER via2
  TYPE CUT ;
  WIDTH 0.2 ;
  SPACING 0.2 ;
  ENCLOSURE BELOW 0.04 0.085 ;
  ENCLOSURE ABOVE 0.065 0.065 ;
  RESISTANCE 3.41 ;
END via2
LAYER met3
  TYPE ROUTING ;
  WIDTH 0.3 ;
  RESISTANCE RPERSQ 0.047 ;
END met3
LAYER via3
  TYPE CUT ;
  WIDTH 0.2 ;                   # Via3 1
  SPACING 0.2 ;                 # Via3 2
  ENCLOSURE BELOW 0.06 0.09 ;   # Via3 4 / Via3 5
  ENCLOSURE ABOVE 0.065 0.065 ; # Met4 3
  RESISTANCE 3.41 ;
END via3
LAYER met4
  TYPE ROUTING ;
  WIDTH 0.3 ;
  RESISTANCE RPERSQ 0.047 ;
END met4
LAYER via4
  TYPE CUT ;
  WIDTH 0.8 ;
  SPACING 0.8 ;
  ENCLOSURE BELOW 0.19 0.19 ;
  ENCLOSURE ABOVE 0.31 0.31 ;
  RESISTANCE 0.38 ;
END via4
LAYER met5
  TYPE ROUTING ;
  WIDTH 1.6 ;
  RESISTANCE RPERSQ 0.0285 ;
END met5
