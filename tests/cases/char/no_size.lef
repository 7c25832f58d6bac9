VERSION 5.8 ;
MACRO cml_buf_1
  CLASS BLOCK ;
  ORIGIN 0 0 ;
END cml_buf_1
END LIBRARY
