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

## Extraction size

The benches simulate the RC extraction of the layout, and the prbs bench's time
follows the size of its resistor network. Magic's resistance extraction makes
a node of every contact cut. It ties the body terminal of each finger to the
tap cuts of its ring directly above and below the finger, through the cut's
resistance (585 ohm for a p-tap licon in the kit's extraction rules). Two
structures of the first layout made ladders of such nodes, which the
reduction to device terminals keeps as dense meshes:

- every guard ring carried continuous tap and mcon rows along all four sides,
  with a via1 row under the ring pin;
- the gate bar of each transistor was one poly and li strip with a continuous
  contact row, fed from the gate strap at every source strip.

The generator now cuts the gate bar into islands, one over each source strip,
each joining the two fingers beside it and fed from the strap at its middle.
A ring has tap diffusion and li all round and single tap cuts at a pitch. A
transistor ring also has met1 all round with an mcon over each tap cut, and
its met2 pin takes a via1 over each cut on the bottom side. A resistor ring
keeps li alone, with a met1 pad under each via1 of its pin.

| ring | tap cut pitch |
|---|---|
| p-well ring of an isolated nfet | 1 um |
| nfet ring on the substrate, n-well ring | 2 um |
| resistor ring | 5 um |

Resistors in the extracted netlist, from `make all` and `signoff extract
signoff/csc_driver.toml` at commit c0eb369 and at commit cbcc8ec:

| net | c0eb369 | cbcc8ec |
|---|---|---|
| vss | 16,712 | 7,369 |
| z, zb | 2,656, 2,670 | 2,367, 2,033 |
| x, xb | 1,217, 1,112 | 634, 652 |
| nt | 919 | 345 |
| y, yb | 732, 801 | 211, 233 |
| tail | 559 | 541 |
| inp, inn | 486, 479 | 117, 120 |
| all others | 1,085 | 955 |
| total | 29,428 | 15,577 |

The figures below come from `signoff sim signoff/csc_driver.toml prbs` and
`... ac` with `--corner` set, on the layout of each commit. The prbs stimulus
at both commits still drives twice the specified input, so the figures compare
the layouts and not the specification.

| figure | corner | c0eb369 | cbcc8ec |
|---|---|---|---|
| swing_vppd | tt | 3.8547 | 3.8584 |
| swing_vppd | ss_cold | 3.8886 | 3.8940 |
| swing_vppd | ff_cold | 4.0924 | 4.0972 |
| vpair_max (V) | tt | 1.8202 | 1.8202 |
| vpair_max (V) | ss_cold | 1.8665 | 1.8539 |
| vpair_max (V) | ff_cold | 1.8976 | 1.8965 |
| idd_ma | tt | 55.899 | 55.943 |
| idd_ma | ss_cold | 62.491 | 62.549 |
| idd_ma | ff_cold | 64.742 | 64.788 |
| jpoly_max_ua_um | tt | 353.17 | 352.95 |
| jpoly_max_ua_um | ss_cold | 406.62 | 406.24 |
| jpoly_max_ua_um | ff_cold | 422.35 | 422.03 |
| vbody_fwd_max (mV) | tt | 17.4 | 27.2 |
| vbody_fwd_max (mV) | ss_cold | 22.5 | 34.4 |
| vbody_fwd_max (mV) | ff_cold | 27.3 | 41.3 |
| bw_ghz | tt | 2.9911 | 2.9555 |
| bw_ghz | ss_hot | 2.6279 | 2.5955 |
| gain_db | ss_hot | 17.696 | 17.693 |

The sparser taps cost body tie strength in this extraction, and three figures
move past a few mV or 1%:

- vbody_fwd_max rises by 10 to 14 mV, set by a finger of M13 (junction bs),
  still far under the 0.3 V row;
- bw_ghz falls by 1.2% at tt and at ss_hot, to 2.596 GHz against the 2.5 GHz
  row;
- vpair_max at ss_cold falls by 12.6 mV. At c0eb369 it was set by the
  drain-to-body pair of an M14 finger, at cbcc8ec by a drain-to-source pair
  of M14.

The losses come from the rings, not from the gate islands. With continuous
ring rows the islands kept vbody_fwd_max at 17.3 mV at tt. With the p-well
pitch at 0.5 um, bw_ghz at ss_hot was 2.601 GHz with the islands and 2.581 GHz
with a continuous gate bar. The pitches trade CPU time against these figures.
Each row below is the generator of cbcc8ec with one change. The last three
changes were not committed.

| change | resistors | vbody_fwd_max at tt | bw_ghz at ss_hot |
|---|---|---|---|
| none | 15,577 | 27.2 mV | 2.5955 |
| p-well pitch 2 um | 13,888 | 41.2 mV | 2.5924 |
| p-well pitch 0.5 um | 16,592 | 25.4 mV | 2.6005 |
| substrate pitch 1 um | 18,360 | 27.2 mV | 2.6134 |
| pitch 0.36 um on the rings of M7, M8, MD, MDB | 17,394 | not run | 2.6093 |
| pitch 0.36 um on the rings of M11, M12 | 20,408 | not run | 2.6192 |
| continuous rows on transistor rings | 23,872 | 17.3 mV | not run |

The bandwidth thus depends on the body ties of the output devices most, then
on those of the X-node devices. Holding it at the value of c0eb369 needs close
to continuous rows on these rings. The CPU time of such a layout was not
measured; the variant with continuous rows on every transistor ring took
about twice that of the p-well pitch of 2 um (below).

CPU time was measured on a machine shared with other jobs. The prbs deck of
one layout took 132 s in a `signoff sim` run and 70 s when run again alone
with ngspice, so only runs made side by side compare.
Side by side on two cores, ngspice took 117 s of analysis on the tt prbs deck
of c0eb369 and 81 s on that of cbcc8ec, with 189,680 and 133,405 matrix
entries after fill-in. In `signoff sim` runs the tt deck took 164 s at
c0eb369 and 105 s at cbcc8ec, ss_cold 162 s and 105 s, ff_cold 179 s and
113 s. The target of one CPU-minute per corner is not met. Loading the matrix,
mostly device evaluation, takes 30 to 40 s of each run whatever the layout.
Side by side, the continuous-row variant took 171 s against 88 s for the
p-well pitch of 2 um, so the ring taps hold most of the rest, and the
substrate pitch of 1 um took 86 s against 73 s for cbcc8ec (matrix entries
144,826 and 133,405).
