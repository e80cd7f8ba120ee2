MACRO test_flat
  CLASS CORE ;
  SIZE 0 BY 3.33 ;
END test_flat
END LIBRARY
