* bench parameters for the parser test
.param vin_cm = 0.9
.param vin_diff_pp = 0.4
.param rsource_side = 50
.param ibias_ref = 40u
.param rload = 100
.param cload = 200f
