# ------------------------------------------------------------------------------
# datasheet_config.toml: datasheet test configuration, with own rows
# ------------------------------------------------------------------------------
include = "tests/cases/datasheet_limits.toml"

[[spec]]
name = "junction_share"
figure = "rf.cj_share_pct"
max = 2.5
unit = "%"
about = "junction share of the tank"
