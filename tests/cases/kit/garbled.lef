VERSION 5.7 ;
MACRO no_size
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
END no_size
MACRO readable
  CLASS CORE ;
  SIZE 1.380 BY 2.720 ;
END readable
MACRO no_by
  SIZE 1.380 2.720 ;
END no_by
MACRO zero_width
  SIZE 0.000 BY 2.720 ;
END zero_width
END LIBRARY
