[library]
cells = ["a_1",
    "b_1"
