# Driver benches

The driver benches share one input: a differential source of 50 ohm per side
with a common mode of 1.2 V, and per output a 100 ohm load to VDD and 200 fF to
ground. The values live in `benches/input.spice`. The input level vin_diff_pp
(0.5 Vppd) is the peak-to-peak of v(inp) - v(inn), so each side moves by a quarter
of it (+-125 mV about the common mode). The `ibias` pin is fed by an ideal
50 uA source from VDD.

| bench | kind | figures |
|---|---|---|
| ac | ngspice deck | gain_db at 100 MHz, bw_ghz where the gain is 3 dB below it |
| prbs | Tcl command | swing_vppd, vpair_max, idd_ma, jpoly_max_ua_um, vbody_fwd_max |
| powerup | Tcl command | vpair_max, vbody_fwd_max, and both for every case |

The ac bench sweeps 50 points per decade from 10 MHz to 20 GHz. On the
extraction at ss_hot (deck of the CI run of commit 7ba5fb7) this reads
bw_ghz 2.595005 against 2.595473 with 100 points per decade up to 100 GHz,
and gain_db alike, at 35 s of CPU against 50 s. A bandwidth above 20 GHz
would leave the measure without a crossing, which fails the run. The deck
also reads the differential input at the pins at 100 MHz (input_diff, 0.99997
on the schematic at tt) and quits with an error when it is more than 2% off
the 1 V of the source, to which the gain refers; a copy with the limit set to
1e-5 failed its run under `signoff sim` as intended.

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

Before any figure is printed, the bench reads v(inp) and v(inn) back from its
own waveforms and takes the peak-to-peak of their difference over the measured
127 bits. The run fails when that differs from vin_diff_pp by more than 2%,
and the measured value is printed as an info line. The check is
`bench::check_input_level`, which every bench that drives the inputs must call.
The pins sit behind the 50 ohm source resistors and the input capacitance, so
they need not follow the sources exactly. We measured 0.5045 Vppd on the schematic at tt and 0.5011 to
0.5028 Vppd on the extracted netlist over the eleven corners (runs below).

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

The deck text is built by `prbs::deck`, so the tests can read the Vinp and Vinn
sources of a deck without running ngspice.

The prbs bench keeps its waveforms as an ngspice binary rawfile (`waves.raw`,
32 MB at tt against 72 MB of `wrdata` text), which `measure::read_raw` reads
with `binary scan`, while the powerup bench and the committed prbs fixture stay
in text. On the RC extraction at tt (`signoff sim signoff/csc_driver.toml prbs
--corner tt` at commit 29610f5, against c35704d) the whole bench took 127 s
instead of 150 s, of which ngspice took 117 s instead of 135 s and the
measurement 9 s instead of 14 s. Every printed figure and info line was the
same in both runs.

## PRBS figures at the corners

The table is the prbs bench in `.ci/run` on a clean clone of commit 7ba5fb7
(2026-12-20, six cores), on the RC extraction of the layout with the guard-ring
taps of the section Extraction size. The CPU column is ngspice's analysis time
of the transient; setup and the text waveform write of that run added 25 s to
30 s per run, which the binary rawfile (below) cuts by about 20 s.

| corner | swing_vppd | vpair_max (V) | set by | idd_ma | jpoly_max_ua_um | vbody_fwd_max (V) | input (Vppd) | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| tt | 3.554 | 1.669 | M12 DS | 58.45 | 323.0 | 0.020 | 0.5019 | 116 |
| tt_cold | 3.713 | 1.716 | M12 DS | 64.33 | 396.2 | 0.019 | 0.5015 | 115 |
| tt_hot | 3.340 | 1.606 | M12 DB | 53.92 | 266.8 | 0.020 | 0.5022 | 107 |
| ss_cold | 3.698 | 1.661 | M12 DS | 66.45 | 399.1 | 0.018 | 0.5015 | 116 |
| ss_hot | 3.235 | 1.560 | M14 DB | 54.02 | 263.4 | 0.019 | 0.5020 | 102 |
| ff_cold | 3.710 | 1.765 | M12 DS | 63.20 | 393.7 | 0.019 | 0.5015 | 111 |
| ff_hot | 3.311 | 1.630 | M12 DB | 54.45 | 271.5 | 0.021 | 0.5024 | 101 |
| sf_cold | 3.658 | 1.744 | M14 DB | 51.45 | 313.0 | 0.026 | 0.5027 | 107 |
| sf_hot | 3.237 | 1.693 | M12 DB | 62.76 | 359.5 | 0.014 | 0.5012 | 102 |
| fs_cold | 3.723 | 1.703 | M14 DB | 55.46 | 302.2 | 0.025 | 0.5028 | 123 |
| fs_hot | 3.081 | 1.544 | M12 DB | 67.99 | 361.4 | 0.013 | 0.5011 | 110 |

The device is named by its terminal nets, which the bench prints (M12 is the
device from ZB to VSS with its gate on X', M14 the cascode from OUTP to ZB with
its gate on Y'). The five prbs rows are met at every corner, the supply row
with the least margin (67.99 mA at fs_hot against 70 mA). Before commit
11c2f96 each side of the input moved by half of vin_diff_pp, so the pins saw
1.0 Vppd, and figures from earlier runs are not comparable with these. On the layout of commit 11c2f96, with the continuous tap rows, the same bench gave stress figures within 9 mV and supply within 0.1 mA of these, with 0.007 V to 0.015 V of forward body bias.

## Time step

The stress peaks of the prbs run are spikes about 40 ps wide at the edges. The
bench runs with `.tran 10e-12 ... 0 200e-12` and `trtol=0.5`, so the
truncation error puts the steps on the edges and the cap stays coarse between
them. We checked this against a 2 ps cap at ff_cold, the corner with the
largest vpair_max, on the extracted netlist. `studies/step_cap/rerun.tcl`
runs the deck of a finished `signoff sim` run again with another cap (and
optionally other `.options`), under signoff's own `.spiceinit`, and measures
it as the bench does:

    taskset -c 0,1 tclsh studies/step_cap/rerun.tcl build/runs/rc_ff_cold/spec/prbs/ff_cold build/study/ff_cold_2ps 2e-12

The runs below reuse the deck of an ff_cold prbs run at commit 11c2f96, on
the layout with continuous tap rows, with the study script of commit 928d939. The CPU is ngspice's
analysis time, with a second simulation on the same two cores.

| setting | vpair_max (V) | swing_vppd | time points | CPU (s) |
|---|---|---|---|---|
| sign-off: cap 200 ps, trtol 0.5 | 1.76379 | 3.70658 | 1803 | 123 |
| cap 200 ps, trtol 0.1 | 1.76162 | 3.70548 | 2699 | 205 |
| cap 10 ps, trtol 0.5 | 1.76113 | 3.70501 | 7045 | 320 |
| cap 2 ps, trtol 0.5 | 1.76056 | 3.70474 | 33643 | 1437 |

The sign-off setting reads vpair_max 3.2 mV above the 2 ps cap and the swing
1.8 mV above it, at a twelfth of the CPU. Both are inside 5 mV, so the setting
stays. Note that the error is not always on the safe side. On the schematic at
tt (run of commit 11c2f96, same script) the sign-off setting read vpair_max
5.6 mV below the 2 ps cap (1.75289 V against 1.75851 V), and a 1 ps cap read
1.75887 V. A 10 ps cap (1.75572 V) or `trtol=0.1` (1.75708 V) closed only half
of that gap there.

The powerup bench runs eight cases: VDD first with 1 us and 10 ns ramps, vcore
first, ibias open, power-down with VDD first and with vcore first, both inputs
held at 0 V, and the tail bias lost. The reference current is taken from the
VDD domain, so it falls with VDD in the power-down cases. The ramps are 10 ns
or slower, so the bench shorts every wiring resistor of the extracted netlist
before it simulates, which cuts its time from several CPU-minutes per corner to
about 20 s of ngspice analysis for the eight cases at tt (run of commit fd35bf1,
2026-12-20). At tt we ran two cases on the full RC extraction of the sign-off
run as well:

| case | figure | full RC | wiring shorted |
|---|---|---|---|
| fault_inputs_low | vpair_max | 1.784 V | 1.815 V |
| powerdown_vdd_first | vpair_max | 1.451 V | 1.521 V |
| powerdown_vdd_first | vbody_fwd_max | 0.429 V | 0.427 V |

The tail is fed from VDD through RT into the diode M4, not from `ibias`, so
the tail-loss case (fault_tail_lost) keeps every supply and `ibias` up and
pulls the tail reference net nt to VSS instead. The bench adds a conductance
from nt to ground that rises from 0 to 1 S over 10 ns at 20 ns. It finds nt by
name in the merged netlist (nt, or its one `nt__*` piece after the wiring
merge) and stops with an error if the net is missing or still split. It saves
the channel current of every device whose gate is on nt and whose drain and
source are not (M5 and M6). The sum of these currents at the event and its
largest value after the ramp are printed as an info line, with the level of
nt, and the case fails if more than 5% of the tail current is left.

The measurement code is in `benches/measure.tcl`. `tests/test_measure.tcl`
holds its cases, and `tests/crosscheck_measure.py` recomputes swing_vppd,
vpair_max, idd_ma, jpoly_max_ua_um and vbody_fwd_max with numpy from the same
waveform files (prbs and powerup on the schematic at tt, kept in
`tests/fixtures`) and requires agreement within 1%. It also recomputes the
input peak-to-peak at the pins that the prbs bench prints. The prbs fixture is
rebuilt by `make prbs_fixture`, which runs prbs on the schematic at tt through
`signoff sim` and keeps every second row of its waveforms, written as text in
the column order and the digits of `wrdata`. The committed one was made that
way at commit 11c2f96 (2026-12-20), and the rawfile route gives it byte for
byte. `tests/test_raw.tcl` and `tests/crosscheck_measure.py` run a small RC
deck (`tests/cases/raw_rc.sp`) and read its rawfile against the `wrdata` text
of the same run. The run is made at test time, so no rawfile is committed.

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
