* a cascode on outn, and outp only at a device's source
.subckt csc_driver vdd vcore vss inp inn outp outn ibias
XMA outn ga za za sky130_fd_pr__nfet_01v8 l=0.15 w=7.0
XMD nd gd outp__1 vss sky130_fd_pr__nfet_01v8 l=0.15 w=7.0
.ends csc_driver
