* extracted netlist with wiring resistors, for the merge test
.subckt cell a b vss
X0 a__p1 g__p1 vss__p1 vss__p1 sky130_fd_pr__nfet_01v8 ad=1 as=1 w=1 l=0.15
X1 b__p2 vss__p2 vss sky130_fd_pr__res_high_po_5p73 l=10
Rw0 a a__p1 12.5
Rw1 vss vss__p1 3.1
Rw2 vss__p1 vss__p2 2.0
Rw3 g__p1 g__p2 40
Cw0 a__p1 vss__p2 1e-15
Cw1 g__p1 g__p2 2e-16
Cw2 b b__p2
+ 3e-16
.ends cell
