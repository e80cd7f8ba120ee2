SITE unit
  CLASS CORE ;
  SIZE 0.48 BY ;
END unit
