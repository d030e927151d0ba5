VERSION 5.7 ;
MACRO nokit_cell
  CLASS CORE ;
  SIZE 0.460 BY 4.080 ;
END nokit_cell
MACRO nokit_cell
  CLASS CORE ;
  SIZE 0.920 BY 4.080 ;
END nokit_cell
END LIBRARY
