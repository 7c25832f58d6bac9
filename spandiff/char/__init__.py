# cml_buf_1 characterisation
