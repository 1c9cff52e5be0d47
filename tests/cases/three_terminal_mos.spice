* a MOS line with a node missing
.subckt csc_driver vdd vcore vss inp inn outp outn ibias
XM1 outp inp vss sky130_fd_pr__nfet_01v8 l=0.15 w=7
.ends csc_driver
