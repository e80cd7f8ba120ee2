MACRO test_buffer
  CLASS CORE ;
  SIZE 1.44 BY ;
END test_buffer
END LIBRARY
