include = "tests/cases/datasheet/limits.toml"

[[spec]]
name = "dac_reach_margin"
figure = "dac.reach_ohm"
min = 78
unit = "Ohm"
