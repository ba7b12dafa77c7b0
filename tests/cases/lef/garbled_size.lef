MACRO demo__inv_1
  CLASS CORE ;
  SIZE 1.38 BY two ;
END demo__inv_1

MACRO demo__inv_2
  CLASS CORE ;
  SIZE 1.84 2.72 ;
END demo__inv_2

END LIBRARY
