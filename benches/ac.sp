csc_driver differential small-signal gain
.include input.spice

* SUPPLIES
Vvdd vdd 0 {vdd}
Vvcore vcore 0 {vcore}
Iref vdd ibias {ibias_ref}

* INPUT
Vcm cm 0 {vin_cm}
Vinp sp cm dc 0 ac 0.5
Vinn sn cm dc 0 ac -0.5
Rsp sp inp {rsource_side}
Rsn sn inn {rsource_side}

* DEVICE AND LOADS
Xdut vdd vcore 0 inp inn outp outn ibias csc_driver
Rlp outp vdd {rload}
Rln outn vdd {rload}
Clp outp 0 {cload}
Cln outn 0 {cload}
Ediff diff 0 outp outn 1

.ac dec 50 10e6 20e9

* MEASURES
* The -3 dB level refers to a measured value, which a .meas card cannot take
* as its level, so the measures run in the control section.
.control
run
meas ac gain_db find vdb(diff) at=100e6
let gain_rel = vdb(diff) - gain_db
meas ac f3db when gain_rel=-3 fall=1 from=100e6
let bw_ghz = f3db / 1e9
print bw_ghz
.endc
.end
