* the cell defined twice; the first definition counts
.subckt csc_driver vdd vcore vss inp inn outp outn ibias
XM1 outp inp vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=7
.ends csc_driver
.subckt csc_driver vdd vcore vss inp inn outp outn ibias
XM2 outn inn vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=7
.ends csc_driver
