# a configuration that sets its own name
include = "signoff/spandiff.limits.toml"
name = "spandiff"

[library]
cells = ["cml_buf_1"]
