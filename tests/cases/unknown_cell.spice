* an instance of a subcircuit that is not there
.subckt csc_driver vdd vcore vss inp inn outp outn ibias
XM1 outp inp vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=7
X2 outn inn vss half_stage
.ends csc_driver
