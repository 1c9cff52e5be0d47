* pull-ups only
.subckt csc_driver vdd vcore vss inp inn outp outn ibias
XR1 vdd outp vss sky130_fd_pr__res_high_po_5p73 l=20
XR2 vdd outn vss sky130_fd_pr__res_high_po_5p73 l=20
.ends csc_driver
