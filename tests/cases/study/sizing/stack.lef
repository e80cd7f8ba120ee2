VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO scarp__stack_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 4.800 BY 3.330 ;
  SYMMETRY X Y ;
  SITE unit ;
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
  END Y
END scarp__stack_1
END LIBRARY
