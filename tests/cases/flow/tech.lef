LAYER li1
  TYPE ROUTING ;
  RESISTANCE RPERSQ 12.2 ;
END li1

LAYER mcon
  TYPE CUT ;
  WIDTH 0.17 ;
  RESISTANCE 9.30 ;
END mcon

LAYER met1
  TYPE ROUTING ;
  RESISTANCE RPERSQ 0.125 ;
END met1

LAYER via
  TYPE CUT ;
  RESISTANCE 4.50 ;
END via
