VERSION 5.7 ;
MACRO cut_short
  CLASS CORE ;
  SIZE 1.38 BY 2.72
