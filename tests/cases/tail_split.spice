* tail reference in two pieces, before the wiring merge
.subckt csc_driver vdd vcore vss inp inn outp outn ibias
X0 nt__a_1_2n3 nt__a_1_2n3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
X1 tail nt__a_1_2n4 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
X5 vdd nt__a_1_2n3 vss sky130_fd_pr__res_high_po_0p69 l=20
R0 nt__a_1_2n3 nt__a_1_2n4 3.5
.ends csc_driver
