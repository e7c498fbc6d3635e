kit = "sky130"

[[corner]]
name = "odd"
process = "tt"
vdd = 1.5
temp = 27
res = "high"
