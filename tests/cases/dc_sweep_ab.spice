* z device, z' device, then the cascodes
.subckt csc_driver vdd vcore vss inp inn outp outn ibias
XM11 z x vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=7.0
XM12 zb xb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=7.0
XM13 outn y z z sky130_fd_pr__nfet_01v8 l=0.15 w=7.0
XM14 outp yb zb zb sky130_fd_pr__nfet_01v8 l=0.15 w=7.0
.ends csc_driver
