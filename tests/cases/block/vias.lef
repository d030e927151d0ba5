VERSION 5.7 ;
VIA square12 DEFAULT
  LAYER via ;
  RECT -0.050 -0.050 0.050 0.050 ;
  LAYER met1 ;
  RECT -0.100 -0.120 0.100 0.120 ;
  LAYER met2 ;
  RECT -0.120 -0.100 0.120 0.100 ;
END square12
END LIBRARY
