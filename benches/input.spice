* INPUT SOURCE
.param vin_cm = 1.2
.param vin_diff_pp = 0.5
.param rsource_side = 50

* BIAS REFERENCE
.param ibias_ref = 50u

* LOADS
.param rload = 100
.param cload = 200f
