* cascode b, then cascode a, both on outn; c on outp; d elsewhere
.subckt csc_driver vdd vcore vss inp inn outp outn ibias
XMB outn__2 gb zb zb sky130_fd_pr__nfet_01v8 l=0.15 w=7.0
XMA outn ga za za sky130_fd_pr__nfet_01v8 l=0.15 w=7.0
XMC outp gc zc zc sky130_fd_pr__nfet_01v8 l=0.15 w=7.0
XMD nd gd vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=7.0
.ends csc_driver
