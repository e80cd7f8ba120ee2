# technology lef of a made-up kit, with no site unit
SITE otherkit
  CLASS CORE ;
  SIZE 0.46 BY 2.72 ;
END otherkit
