fc_ota input-referred offset

* SUPPLY AND REFERENCES
Vvcore vcore 0 {vcore}
Vvcm vcm 0 0.9
Iref vcore ibias 10u

* UNITY DIFFERENTIAL FEEDBACK
* The inputs sit at 1.2 V common mode and take the negated differential
* output, so the loop settles with v(outp) - v(outn) equal to the offset
* in series with inp times A / (1 + A).
Vcmi cmi 0 1.2
Einp inp cmi outn outp 0.5
Einn inn cmi outp outn 0.5

* DEVICE AND LOADS
Xdut vcore 0 inp inn outp outn vcm ibias outp outn fc_ota
Clp outp 0 50f
Cln outn 0 50f

* Newton starts with the outputs at vcm, as in the openloop bench.
.nodeset v(outp)=0.9 v(outn)=0.9

.control
op
let vos_in_mv = 1000 * (v(outp) - v(outn))
print vos_in_mv
let out_cm = (v(outp) + v(outn)) / 2
let cm_error = abs(out_cm - 0.9)
if cm_error > 0.05
  echo offset: the output common mode is more than 50 mV from vcm
  quit 1
end
.endc
.end
