include = "tests/cases/datasheet_limits.toml"

[[spec]]
name = "gm_margin"
figure = "noise.gm_margin"
min = 2.5
unit = "x"
about = "gm margin"
