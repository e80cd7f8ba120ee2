MACRO test_buffer
  SIZE 1.44 BY 3.33 ;
END test_other
END LIBRARY
