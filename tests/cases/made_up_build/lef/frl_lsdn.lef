VERSION 5.7 ;
MACRO frl_lsdn
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  SIZE 10.000 BY 180.000 ;
END frl_lsdn
END LIBRARY
