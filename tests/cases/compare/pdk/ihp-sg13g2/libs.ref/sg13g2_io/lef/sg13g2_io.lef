VERSION 5.7 ;
MACRO case_pad
  CLASS PAD ;
  SIZE 80 BY 180 ;
END case_pad
END LIBRARY
