raw reader test deck, run by tests/test_raw.tcl and tests/crosscheck_measure.py
Vin in 0 pulse(0 1.8 0.2n 0.1n 0.1n 1n 2.5n)
R1 in mid 1k
C1 mid 0 0.2p
X1 mid out 0 stage
.subckt stage a y gnd
R2 a inner 2k
C2 inner gnd 0.3p
R3 inner y 500
C3 y gnd 0.1p
.ends

.tran 0.05n 3n
.ac dec 2 1e6 1e9

.control
save v(in) v(mid) v(x1.inner) v(out) i(vin)
tran 0.05n 3n
set filetype=binary
write rc.raw
set wr_singlescale
set wr_vecnames
wrdata rc.txt v(in) v(mid) v(x1.inner) v(out) i(vin)
ac dec 2 1e6 1e9
write ac.raw v(out) v(mid)
.endc
.end
