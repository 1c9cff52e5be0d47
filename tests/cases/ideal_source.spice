* an ideal source inside the cell
.subckt csc_driver vdd vcore vss inp inn outp outn ibias
XM1 outp inp vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=7
V1 nb vss 1.2
.ends csc_driver
