include = "signoff/datasheet_limits.toml"

[[cell]]
name = "mult_core"
layout = "build/gds/mult_core.gds"
