MACRO test_sizeless
  CLASS CORE ;
END test_sizeless
END LIBRARY
