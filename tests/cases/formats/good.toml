# a configuration
include = "signoff/test.limits.toml"

[library]
cells = ["a_1", "b_1"]   # two cells
lef = [
    "lef/{cell}.lef",
    "tech # with a hash.lef",
]
precharge = "!CLK"

[[corner]]
name = "tt"
vdd = 1.80
temp = -40

[[corner]]
name = "ss"
vdd = 1.60
temp = 125
