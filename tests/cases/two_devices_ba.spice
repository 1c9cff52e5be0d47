* device b, then device a
.subckt csc_driver vdd vcore vss inp inn outp outn ibias
XMB nb inn vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=7.0
XMA outp inp na vss sky130_fd_pr__nfet_01v8 l=0.15 w=7.0
.ends csc_driver
