# a configuration without the include line of the limits file
[library]
cells = ["cml_buf_1"]
