VERSION 5.8 ;
MACRO cml_buf_1
  CLASS BLOCK ;
  SIZE 30.000 BY 10.000 ;
END cml_buf_1
END LIBRARY
