* pfet, isolated nfet over deep n-well, substrate nfet
.subckt csc_driver vdd vcore vss inp inn outp outn ibias
XMP np inp vdd nw sky130_fd_pr__pfet_01v8 l=0.15 w=1
XMI outp inn ni ni sky130_fd_pr__nfet_01v8 l=0.15 w=1
XMS ns inp vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1
.ends csc_driver
