* two half stages under the cell, a nested device in M form, comments and continuations
.subckt half in out bias low
XM1 out in mid low sky130_fd_pr__nfet_01v8 l=0.15
+ w=7.0 nf=1 m=4 $ a trailing comment
M2 mid bias low low sky130_fd_pr__nfet_01v8 l=0.5 w=2
XR1 vdd out low sky130_fd_pr__res_high_po_1p41 l=10 ; pull-up to the global vdd
.ends half

.subckt csc_driver vdd vcore vss inp inn outp outn ibias
* the two halves
Xa inp outn ibias vss half
Xb inn outp ibias gnd half
XD1 vss vdd sky130_fd_pr__diode_pw2nd_05v5 area=1
C1 outp vss 1f
.ends csc_driver
.global vdd
.end
