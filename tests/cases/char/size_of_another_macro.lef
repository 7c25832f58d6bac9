VERSION 5.8 ;
MACRO other_1
  SIZE 10.000 BY 10.000 ;
END other_1
MACRO cml_buf_1
  CLASS BLOCK ;
END cml_buf_1
END LIBRARY
