kind = "analog"

# CORNERS
[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27
params = {vcore = 1.8, label = "nominal"}

[[corner]]
name = "ss_cold"
process = "ss"
temp = -40  # coldest
res = "low"
res = "high"
params = {}

[[spec]]
name = "swing"
min = 2.0
stretch = true
about = "a row, with commas (and brackets)"
