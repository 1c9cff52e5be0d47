kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27
params = {vcore = 1.8}

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 3.3
temp = -40
res = "low"
cap = "low"
