kind = "cells"

[[corner]]
name = "tt_027C_1v80"
process = "tt"
vdd = 1.80
temp = 27

[[corner]]
name = "ss_125C_1v60"
process = "ss"
vdd = 1.60
temp = 125
res = "high"
cap = "high"

[[spec]]
name = "other"
min = 0
