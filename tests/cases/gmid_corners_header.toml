[[corner]]
name = "tt"
process = "tt"
temp = 27

[[corner]
name = "ss"
