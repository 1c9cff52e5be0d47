fc_ota open-loop differential gain

* SUPPLY AND REFERENCES
Vvcore vcore 0 {vcore}
Vvcm vcm 0 0.9
Iref vcore ibias 10u

* INPUTS WITH THE DC SERVO
* The servo feeds the low-passed differential output back to the inputs, so
* the operating point holds the outputs at vcm whatever the offset. Its
* corner (0.16 nHz) leaves the gain at 1 Hz untouched.
Vcmi cmi 0 1.2
Eerror error 0 outp outn 1
Rservo error servo 1e9
Cservo servo 0 1
Vacp sp cmi dc 0 ac 0.5
Vacn sn cmi dc 0 ac -0.5
Einp inp sp servo 0 -0.5
Einn inn sn servo 0 0.5

* DEVICE AND LOADS
Xdut vcore 0 inp inn outp outn vcm ibias outp outn fc_ota
Clp outp 0 50f
Cln outn 0 50f
Eout od 0 outp outn 1

* Newton starts with the outputs at vcm. From zero the extraction's
* operating point falls back to gmin stepping, which takes 20 times the
* iterations; the bias nodes are left free, since their levels move with
* the corner.
.nodeset v(outp)=0.9 v(outn)=0.9 v(servo)=0

.ac dec 10 0.1 10

.control
run
meas ac dc_gain_db find vdb(od) at=1
* The gain is void unless the servo held the outputs near vcm.
op
let out_cm = (v(outp) + v(outn)) / 2
let cm_error = abs(out_cm - 0.9)
if cm_error > 0.05
  echo openloop: the output common mode is more than 50 mV from vcm
  quit 1
end
.endc
.end
