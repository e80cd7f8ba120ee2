[library]
cells = ["a_1"]
[library]
lef = "x"
