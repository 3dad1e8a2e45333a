# Configuration of the crossed-table tests
include = "tests/cases/crossed/crossed.limits.toml"

[[spec]]
name = "offset"
figure = "startup.offset_mv"
min = -10
max = 10
unit = "mV"
about = "common-mode offset"
