* a fixed-width pull-up segment and a generic segment given its width
.subckt csc_driver vdd vcore vss inp inn outp outn ibias
XM1 outp inp vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=7
XR1 vdd outp vss sky130_fd_pr__res_high_po_5p73 l=20
XR2 vdd nb vss sky130_fd_pr__res_high_po w=1.41
+ l=45 m=2
.ends csc_driver
