* one isolated nfet between outp and an inner node
.subckt csc_driver vdd vcore vss inp inn outp outn ibias
XM1 outp inp n1 n1 sky130_fd_pr__nfet_01v8 l=0.15 w=7.0 nf=1 m=48
.ends csc_driver
