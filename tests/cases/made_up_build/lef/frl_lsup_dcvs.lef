VERSION 5.7 ;
MACRO frl_lsup_dcvs
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  SIZE 10.000 BY 180.000 ;
END frl_lsup_dcvs
END LIBRARY
