* a device of another kit
.subckt csc_driver vdd vcore vss inp inn outp outn ibias
XM1 outp inp vss vss nokit_nfet_1v8 l=0.15 w=7
.ends csc_driver
