VERSION 5.8 ;

MACRO js_tap
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 4.8 BY 12.6 ;
END js_tap

END LIBRARY
