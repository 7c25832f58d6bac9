# a configuration that names the limits file in a table, not at the top level
[library]
cells = ["cml_buf_1"]
include = "signoff/spandiff.limits.toml"
