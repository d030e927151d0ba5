# Kit comparison test input: one good MACRO and three broken ones
VERSION 5.7 ;
MACRO good_inv_1
  CLASS CORE ;
  SIZE 1.380 BY 4.080 ;
END good_inv_1
MACRO no_size_inv_1
  CLASS CORE ;
END no_size_inv_1
MACRO two_sizes_inv_1
  SIZE 1.380 BY 4.080 ;
  SIZE 1.840 BY 4.080 ;
END two_sizes_inv_1
MACRO garbled_inv_1
  SIZE 1.38x BY 4.080 ;
END garbled_inv_1
END LIBRARY
