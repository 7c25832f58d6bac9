# a configuration that names the limits file twice, once at the top and once in a table
include = "signoff/spandiff.limits.toml"

[library]
cells = ["cml_buf_1"]
include = "signoff/spandiff.limits.toml"
