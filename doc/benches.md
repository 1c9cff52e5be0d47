# Driver benches

The driver benches share one input: a differential source of 50 ohm per side,
0.5 Vppd, with a common mode of 1.2 V, and per output a 100 ohm load to VDD and
200 fF to ground. The values live in `benches/input.spice`. The `ibias` pin is
fed by an ideal 50 uA source from VDD.

| bench | kind | figures |
|---|---|---|
| ac | ngspice deck | gain_db at 100 MHz, bw_ghz where the gain is 3 dB below it |
| prbs | Tcl command | swing_vppd, vpair_max, idd_ma, jpoly_max_ua_um, vbody_fwd_max |
| powerup | Tcl command | vpair_max, vbody_fwd_max, and both for every case |

The prbs bench runs 133 bits of PRBS7 at 2 Gb/s (four lead-in bits, one period,
two more) from the operating point at zero input. It saves the four terminals
of every MOS device and both ends of every res_high_po segment, and measures:

- swing_vppd as the mean differential output at the centres of 1 bits minus
  the mean at the centres of 0 bits, with the centres moved by the measured
  output delay;
- vpair_max as the largest of the six terminal pairs of any MOS device;
- vbody_fwd_max as the largest forward bias of any body junction, the
  isolated p-wells against the deep n-well at VDD included;
- jpoly_max_ua_um from the voltage across each segment and its resistance,
  which a one-segment operating point under the same corner header gives.

It also prints, as info lines, how far the gates of M13 and M14 (the devices
whose drains are outn and outp) move over the measured window. A gate net's
pieces are the gate nodes of those devices and every saved node on the same
net. The first figure is the largest peak-to-peak of any piece. On the
extraction every finger's piece carries its share of the edge current through
its own poly and the gate route, so this figure holds spikes of a few hundred
mV during edges even when the gate is held stiff. The second figure is the largest spread of
any piece sampled at the bit centres, and the third the least, with the piece
that gives it. The quietest piece is often the node where the gate is biased.
In the normal driver all three show the CSC movement of Y and Y'.

The powerup bench runs eight cases: VDD first with 1 us and 10 ns ramps, vcore
first, ibias open, power-down with VDD first and with vcore first, both inputs
held at 0 V, and the tail bias lost. The reference current is taken from the
VDD domain, so it falls with VDD in the power-down cases. The ramps are 10 ns
or slower, so the bench shorts every wiring resistor of the extracted netlist
before it simulates, which cuts its time from several CPU-minutes per corner to
about 6 s. At tt we ran two cases on the full RC extraction of the sign-off
run as well:

| case | figure | full RC | wiring shorted |
|---|---|---|---|
| fault_inputs_low | vpair_max | 1.784 V | 1.815 V |
| powerdown_vdd_first | vpair_max | 1.451 V | 1.521 V |
| powerdown_vdd_first | vbody_fwd_max | 0.429 V | 0.427 V |

The measurement code is in `benches/measure.tcl`. `tests/test_measure.tcl`
holds its cases, and `tests/crosscheck_measure.py` recomputes swing_vppd,
vpair_max, idd_ma, jpoly_max_ua_um and vbody_fwd_max with numpy from the same
waveform files (prbs and powerup on the schematic at tt, kept in
`tests/fixtures`) and requires agreement within 1%.

`tests/crosscheck_ac.py` runs the ac bench on the schematic at tt through
signoff and simulates the same circuit again with a DC sweep of the
differential input and a 10 mV differential step. The DC slope must agree
with gain_db within 0.5 dB and have the right sign, and 0.35 over the 10 to 90%
rise time must agree with bw_ghz within 30%, which is as close as a
single-pole reading of a multi-pole response can be held.
