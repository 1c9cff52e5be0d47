* csc_driver bench input
* DRIVER INPUT
.param vin_cm = 1.1
.param vin_diff_pp = 0.5
.param rsource_side = 50
.param rload = 100
.param cload = 200f
.param ibias_ref = 50u
