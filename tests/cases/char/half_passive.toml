[[corner]]
name = "odd"
process = "ss"
vdd = 1.60
temp = 125
res = "high"
