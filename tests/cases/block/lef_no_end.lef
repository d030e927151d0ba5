VERSION 5.7 ;
MACRO nokit_cell
  CLASS CORE ;
  SIZE 0.460 BY 4.080 ;
  OBS
    LAYER met1 ;
      RECT 0.000 0.070 0.460 0.330 ;
  END
