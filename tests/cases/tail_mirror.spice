* tail reference after the wiring merge, with a net whose name begins with nt
.subckt csc_driver vdd vcore vss inp inn outp outn ibias
X0 nt__a_1_2n3 nt__a_1_2n3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
X1 tail nt__a_1_2n3 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
X2 vss nt__a_1_2n3 tail vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
X3 x inn tail vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15
X4 ntx ntx vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X5 vdd nt__a_1_2n3 vss sky130_fd_pr__res_high_po_0p69 l=20
.ends csc_driver
