VERSION 5.7 ;
MACRO nokit_cell
  CLASS CORE ;
  OBS
    LAYER met1 ;
      RECT 0.000 0.070 0.460 0.330 ;
  END
END nokit_cell
END LIBRARY
