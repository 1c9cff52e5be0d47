* tail reference with its diode and resistor but no mirror
.subckt csc_driver vdd vcore vss inp inn outp outn ibias
X0 nt nt vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
X3 x inn tail vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15
X5 vdd nt vss sky130_fd_pr__res_high_po_0p69 l=20
.ends csc_driver
