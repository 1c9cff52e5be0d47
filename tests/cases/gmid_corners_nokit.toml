[[corner]]
name = "tt"
process = "tt"
temp = 27

[[corner]]
name = "nokit"
process = "nokit"
temp = 27
