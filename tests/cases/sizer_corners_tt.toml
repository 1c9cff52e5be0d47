kind = "analog"
kit = "sky130"

# CORNERS
# Every process corner is run cold and hot, once with low and once with high
# resistor and capacitor corners. vcore is the 1.8 V supply of the
# input-stage tail, the OTA and the correction pair.

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27
params = {vcore = 1.8}

