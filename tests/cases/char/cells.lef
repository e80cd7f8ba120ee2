VERSION 5.7 ;
MACRO test_buffer
  CLASS CORE ;
  SIZE 1.44 BY 3.33 ;
END test_buffer
MACRO test_flat
  CLASS CORE ;
  SIZE 0 BY 3.33 ;
END test_flat
MACRO test_sizeless
  CLASS CORE ;
END test_sizeless
END LIBRARY
