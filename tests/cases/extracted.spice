* csc_driver, extracted by Magic
.subckt csc_driver vdd vcore vss inp inn outp outn ibias
X0 outn__1 y__2 z__1 z__1 sky130_fd_pr__nfet_01v8 ad=2.03 pd=14.58 as=2.03 ps=14.58 w=7 l=0.15
X1 z__2 x vss__3 vss__3 sky130_fd_pr__nfet_01v8 ad=2.03 pd=14.58 as=2.03 ps=14.58 w=7 l=0.15
X2 vdd outn__2 vss__1 sky130_fd_pr__res_high_po_5p73 l=23.4
Rw0 outn outn__1 0.412
Rw1 outn outn__2 1.2
Rw2 z__1 z__2 0.3
Cw0 outn vss 1.5e-15
Cw1 y__2 vss 2e-16
Rtie0 vss vss__1 1m
Rfloat0 y__2 0 1e15
.ends csc_driver
