MACRO test_buffer
  CLASS CORE ;
  SIZE 1.44 BY 3.33 ;
  PIN A
    DIRECTION INPUT ;
