VERSION 5.8 ;
MACRO cmos_to_cml_1
  CLASS CORE ;
  SIZE 30.72 BY 11.34 ;
END cmos_to_cml_1
END LIBRARY
