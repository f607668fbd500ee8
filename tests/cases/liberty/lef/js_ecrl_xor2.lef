VERSION 5.8 ;

MACRO js_ecrl_xor2
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 6.72 BY 12.6 ;
  PIN A
    DIRECTION INPUT ;
  END A
END js_ecrl_xor2

END LIBRARY
