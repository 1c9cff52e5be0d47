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
Einput input 0 inp inn 1

.ac dec 50 10e6 20e9

* MEASURES
* The -3 dB level refers to a measured value, which a .meas card cannot take
* as its level, so the measures run in the control section.
.control
run
meas ac gain_db find vdb(diff) at=100e6
* The gain refers to the 1 V differential source; the run stops when the
* pins at 100 MHz see it more than 2% off.
meas ac input_diff find vm(input) at=100e6
let input_error = abs(input_diff - 1)
if input_error > 0.02
  echo ac: the differential input at the pins is not the 1 V of the source within 2%
  quit 1
end
let gain_rel = vdb(diff) - gain_db
meas ac f3db when gain_rel=-3 fall=1 from=100e6
let bw_ghz = f3db / 1e9
print bw_ghz
.endc
.end
