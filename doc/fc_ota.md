# Folded-cascode OTA

`fc_ota` is the integrator amplifier of the driver's offset-correction loop. It is a fully differential folded cascode on vcore (1.8 V) with an nfet input pair at 1.2 V common mode and outputs held at the `vcm` reference (0.9 V, the level of the correction pair's gates) by a common-mode feedback loop. Only nfet_01v8, pfet_01v8 (body at vcore) and MIM capacitors are used. Its rows are judged on the RC extraction of its layout at all eleven corners.

## Circuit

The input pair M1/M2 folds its current into the pfet sources MP1/MP2 and MPF1/MPF2, and the pfet cascodes MPC1/MPC2 and nfet cascodes MNC1/MNC2 over the sinks MN1/MN2 form the outputs. M1 (at inp) drives outn. Every nfet source mirrors the diode MB at ibias. The cascode gates come from the diodes MPBC and MNBC, sized by the sizer so that the top sources keep 0.4 V and the sinks 0.3 V at tt.

The common-mode loop senses the outputs with two nfet pairs (MCA1/MCA2 and MCB1/MCB2) against vcm. The vcm halves feed the pfet diode MPD, which sets the gates of MPF1/MPF2, so the loop steers 10 uA of the 45 uA that each fold node takes from vcore. The sense gates are the ports `sensep` and `sensen`, which the level above ties to `outp` and `outn`. They are brought out so that a probe at the output pins breaks the common-mode loop together with the differential one. MIM capacitors CC1/CC2 (32 x 32 um, about 2 pF) at the outputs set the dominant pole.

| port | function |
|---|---|
| vcore | 1.8 V supply |
| vss | ground |
| inp, inn | inputs, 1.2 V common mode |
| outp, outn | outputs, at vcm |
| vcm | output common-mode reference, 0.9 V |
| ibias | 10 uA into the cell |
| sensep, sensen | common-mode sense, tied to outp and outn outside the cell |

## Sizing

`sizer/fc_ota.tcl` reads `sizer/specs/fc_ota.tcl` (currents and, per device role, gm/ID, finger width and length) and the gm/ID tables in build/gmid, quantises every device to whole fingers of a table width, and writes `sizes/fc_ota.tcl`. `make netlists` writes `cells/fc_ota.spice` from it. The sizer also writes the predicted DC gain and node levels at every corner and the input-referred offset sigma at tt. It writes nothing when the least predicted gain is below `gain_db`. `tests/test_fc_ota_sizer.tcl` covers the reading of the specification, the matching constants, the rounding of the pairs and the choice of the mirror references, and with the full tables the mirror ratios and the input pair against a hand calculation. A run takes about a minute on one core. The offset sigma comes from the kit's VTH matching constants (3.356 mV um for the nfet and 5.856 mV um for the pfet, divided by sqrt(W L m), and for the nfet scaled by the model's geometry factor). Current factor mismatch is not in the models, so it is not predicted.

| role | devices | fingers x W / L (um) | gm/ID (1/V) | current (uA) |
|---|---|---|---|---|
| input pair | M1, M2 | 20 x 5 / 2.0 | 20 | 30 |
| top source | MP1, MP2 | 28 x 5 / 2.0 | 12 | 35 |
| CMFB share | MPF1, MPF2 | 6 x 5 / 2.0 | 12 | 10 |
| pfet cascode | MPC1, MPC2 | 6 x 5 / 0.5 | 15 | 15 |
| nfet cascode | MNC1, MNC2 | 2 x 2 / 0.5 | 15 | 15 |
| sink | MN1, MN2 | 12 x 2 / 2.0 | 15 | 15 |
| tail | MT | 48 x 2 / 2.0 | 15 | 60 |
| CMFB sense | MCA1 to MCB2 | 12 x 2 / 2.0 | 20 | 5 |

The gm/ID column is the sizer's aim for each role. The layout draws a matched pair in units of two fingers and the input pair in two rows with as many units of each side in every row, so the sizer rounds every pair to an even count of fingers and the input pair to a multiple of four. A mirror's reference is moved by up to two fingers, nearest first, until every pair that it feeds comes within 2% of an even count. This gives MB 8 fingers for the 12-finger sinks and MPB 8 for the 28-finger top sources, where the densities asked for 7 and 6.

Two hazards are handled in the netlist and the sizer:

- ngspice's `m` copies an instance together with its mismatch sample, so a device of N fingers would carry the mismatch of one finger. For fc_ota the netlist writer also passes `mult=N`, which the kit divides into the mismatch. In a quick look at tt over 12 seeds (nfet, 5 / 1 um at VGS 0.8 V), the drain current spread over -2.2% to +2.2% with `m=4` alone, -2.6% to +2.6% for one finger, and -1.3% to +1.3% with `m=4 mult=4`.
- The pfet tables hold VSB = 0 only, so the pfet cascodes are predicted without body effect. The fold node then sits lower than predicted, and the 0.4 V of top-source VSD holds that margin.

The predicted offset sigma is 0.642 mV (input pair 0.350, top sources 0.399, CMFB share 0.185, sinks 0.311 mV). The predicted gain is compared with the openloop bench under Results.

## Benches

| bench | figure | how |
|---|---|---|
| openloop | dc_gain_db | ideal DC servo (1 GOhm, 1 F) from the differential output back to the inputs, so the outputs sit at vcm; gain at 1 Hz |
| loops | pm_dm_deg, pm_cm_deg | integrator of the offset loop (R_int 100 kOhm res_high_po, C_int 5 pF MIM, 50 fF per output for the correction pair) with a DC servo, loop gain by Middlebrook's double injection at the output pins |
| offset | vos_in_mv | inputs at 1.2 V plus the negated differential output, so v(outp) - v(outn) equals the offset in series with inp times A/(1 + A) |

The integrator has no DC path of its own, so the extraction's offset drove the outputs of the first layout to 1.11 V and 0.22 V, and the phase margins read no value at seven corners. Each copy in the loops bench therefore has a servo (1 GOhm, 1 F) from its differential output to the far ends of R_int, which holds the outputs together at DC and is open by a factor of about 1e10 at 10 Hz, the lowest frequency of the sweep. The bench fails unless every copy's outputs sit within 50 mV of vcm and of each other, and `tests/test_fc_ota_loops.tcl` runs that check in ngspice just inside and just past 50 mV, both ways round.

The loops bench runs four copies of the integrator in one AC analysis: differential and common-mode voltage injection, and differential and common-mode current injection. It forms T = (T_v T_i - 1)/(T_v + T_i + 2) for each loop. `benches/loopgain.tcl` takes the phase margin at the crossing of unity from above with the least margin, with the phase unwrapped from the lowest frequency, and `tests/test_loopgain.tcl` covers it.

The probe was cross-checked at tt on the schematic by `studies/fc_ota_loops/broken_loop.tcl`, run on the folder of `signoff sim signoff/fc_ota.toml loops --schematic --corner tt` at commit 4195682, with the servo in the bench. It breaks the differential loop at the OTA's gates and the common-mode loop at the sense gates (1 GH to keep DC, 1 GF to drive the gates), and loads the broken node with a second OTA's gates. The common-mode break leaves the path through C_int and the input pair closed, which the probe at the outputs opens.

| loop | probe | broken loop | difference |
|---|---|---|---|
| differential | 81.22 deg at 23.95 MHz | 81.21 deg at 23.95 MHz | below 0.01 deg |
| common mode | 78.31 deg at 5.57 MHz | 78.86 deg at 5.40 MHz | 0.55 deg |

Every bench starts Newton with the outputs at vcm (`.nodeset`), and signoff gives ngspice the KLU solver for fc_ota. From zero the extraction's operating point fell back to gmin stepping at four corners, which took about 45 s a run against 9 s. A nodeset on the bias nodes at their tt levels failed at the cold corners, and one on the probe's far side as well failed in the loops bench, so only the outputs are set. KLU ran the loops bench of the first layout at tt in 37 s against 113 s with ngspice's default solver, with phase margins equal within 1e-5 deg.

## Results

From `signoff run -j 2 signoff/fc_ota.toml` at commit b3ac998, pinned to cores 0 and 1 with the pending rows of the OTA still listed, so the run ended in SIGNOFF FAIL only because nothing failed under them. drc, lvs and pex passed, and every figure below is from the RC extraction. The whole run took 220 s (spec 167 s, fault 52 s).

| row | limit | worst | where | range over the corners |
|---|---|---|---|---|
| dc_gain | at least 60 dB | 76.83 dB | ss_hot | 76.83 to 79.88 dB |
| pm_dm | at least 55 deg | 71.49 deg | ss_cold | 71.49 to 74.00 deg |
| pm_cm | at least 55 deg | 76.30 deg | ff_cold | 76.30 to 79.91 deg |
| offset | within +-4 mV | -2.08 mV | tt, 30 samples | mean -0.11 mV, sigma 0.657 mV |

`signoff sim -j 4 signoff/fc_ota.toml offset --samples 200` on the same extraction (the offset step of `make characterise`) gave a mean of -0.004 mV and a sigma of 0.636 mV, so |mean| + 3 sigma is 1.91 mV. The samples ranged from -1.54 to 1.36 mV. The sizer predicted a sigma of 0.642 mV.

The extraction lowers pm_dm by about 9 deg against the schematic (80.10 to 82.47 deg over the corners in `signoff sim --schematic` at the same commit), because the wiring adds capacitance at the fold nodes. The common-mode margin moves by less than 1 deg.

The sizer's gain prediction against the openloop bench, in dB:

| corner | tt | tt_cold | tt_hot | ss_cold | ss_hot | ff_cold | ff_hot | sf_cold | sf_hot | fs_cold | fs_hot |
|---|---|---|---|---|---|---|---|---|---|---|---|
| predicted | 78.59 | 78.78 | 75.90 | 79.37 | 76.42 | 78.22 | 75.42 | 78.72 | 75.80 | 78.68 | 75.95 |
| schematic | 78.74 | 78.92 | 77.05 | 79.46 | 77.48 | 78.38 | 76.62 | 78.84 | 76.99 | 78.99 | 77.11 |
| extraction | 78.96 | 79.10 | 77.50 | 78.63 | 76.83 | 79.88 | 78.57 | 78.98 | 77.42 | 79.20 | 77.57 |

The prediction holds the schematic within 1.2 dB and stays below it at every corner. On the extraction the ff corners read 1.5 dB to 2.0 dB above the schematic and the ss corners 0.6 dB to 0.8 dB below it. The 5 um pfet fingers are drawn as two of 2.5 um (see Layout), so the extraction simulates them in another model bin than the schematic and the tables. We take that for the cause, but no run with whole pfet fingers was made.

Unity loop gain is at 20.7 MHz (differential) and 5.0 MHz (common mode) at tt on the extraction.

## Fault

`ota_finger_removed` (tests/faults/ota_finger_removed.patch) takes one of
the 20 fingers of M1 out of the sizing file, so the schematic and the
layout change alike, and the pair is then drawn as two plain tiles. In the
signoff run of commit b3ac998 the fault was rebuilt with the layout, and
the offset row read -4.66 mV as |mean| + 3 sigma over the 30 samples at tt
on its extraction (against -2.08 mV without the fault), outside +-4 mV, so
the fault is caught.

## Layout

The layout is drawn by `layout/fc_ota.tcl` from `sizes/fc_ota.tcl` with the driver's tilers, placer and router, in a Magic run of its own, and `make all` writes `build/layout/fc_ota.gds`. Each matched pair is one tile. The other devices are plain tiles, and the annealing places every tile in rows with routing channels between them.

A unit is two fingers around a drain strip. Every row of units has an end dummy at each end, and every tile has a closed guard ring: a p-tap ring at vss for nfets, and an n-tap ring at vcore in the tile's own n-well for pfets.

| devices | tile | unit order, a being the first device |
|---|---|---|
| M1, M2 | two rows, the upper mirrored over the lower | `abbaabbaab`, then `baabbaabba` |
| MP1, MP2 | two rows, the upper mirrored over the lower | `abab...ab` (28 units), then `baba...ba` |
| MPF1, MPF2 | one row | `abababababab` |
| MN1, MN2 | one row | `abababababab` |
| MPC1, MPC2 | one row of separate diffusions | `abababababab` |
| MNC1, MNC2 | one row of separate diffusions | `ab` |

The input pair has 10 units a side, so each row holds 5 of a and 5 of b in the ABBA order of one row, and the second row swaps a and b. The centroids of M1 and M2 then coincide in x and in y. The two rows face each other with their gate straps, so the lower row's straps are reached from the channel below and the upper row's from the channel above. A pair with an odd count of units a side cannot fill two balanced rows, and the build stops with an error.

The current sources and the sinks share source strips between neighbouring units. MPC1/MPC2 and MNC1/MNC2 have their own sources (f1 and f2, s1 and s2), so the diffusion is broken between units: each unit stands on its own diffusion, 0.27 um from the next. Their drain straps lie under the row, and their source straps lie over the gate strap, reached on met1 from the source strips. An interdigitated pair with an odd finger count is refused. A row longer than 32 units with an even count of units a side is folded into two mirrored rows, which only MP1/MP2 need.

Pfet fingers of 5 um are drawn as two fingers of 2.5 um, as the plain tiles draw the mirror references MPB and MPD, because the two widths fall in different model bins. On the layout of commit 27e0d6c, which drew the interdigitated pairs at 5 um, the openloop bench at tt failed its common-mode check, with the outputs at 0.11 V instead of vcm. The input pair mirrors no reference and keeps its 5 um fingers, as in the schematic.

A pair whose two devices differ, such as under the fault `ota_finger_removed`, is drawn as two plain tiles, so that lvs and the benches still judge it. With the fault patch applied at commit 158f7a3, `make netlists layout` drew M1 and M2 apart, and drc, lvs and pex passed.

### Extraction size

Every tap cut of a ring and every via2 cut of a wide gate drop becomes a node of the extracted netlist. The OTA's rings therefore take a tap cut every 24 um (the driver's take one every 2 um), and its gate drops are held to 2 um wide. The body currents of the OTA are leakage only, and its gates draw no DC current.

We counted the resistors of the extracted netlist by the net of their first node. Both runs were `make all` followed by `signoff run signoff/fc_ota.toml --only drc,lvs,pex`, and all three checks passed in both.

| commit | wiring | resistors | vss | vcore | bp | ibias | other nets | area |
|---|---|---|---|---|---|---|---|---|
| d8e7105, before | 2337 fF | 26,180 | 14,841 | 6,599 | 1,689 | 1,244 | 1,807 | 30,328 um2 |
| 158f7a3 | 2281 fF | 6,030 | 2,230 | 1,480 | 425 | 388 | 1,507 | 29,279 um2 |

ngspice reads the netlist of commit 158f7a3 in 7.4 s against 9.8 s before, timed once each on one core with the openloop bench's circuit and no analysis. Most of what remains is the 458 transistor instances, one a finger, because the same netlist without any resistor or capacitor still took 5.5 s. The schematic, with one instance a device, reads in 0.44 s.

On the extraction of commit 158f7a3, `signoff sim signoff/fc_ota.toml openloop --corner tt --out build/try_openloop` gave a DC gain of 78.97 dB.

The driver's GDS is built by the same code and is unchanged apart from its dates. `signoff run signoff/csc_driver.toml --only drc,lvs,pex` passed at commits d8e7105 and 158f7a3 with the same wiring, 2347 fF and 15,577 resistors.

LVS reads `m` only: the netlist passes LVS because every fc_ota instance carries `m=N` beside `mult=N`, and a copy with `mult=N` alone failed LVS.

## Open

- The sizer's gain and offset predictions are compared with the benches only in this note; no test checks them.
- The CMFB sense pairs MCA1/MCA2 and MCB1/MCB2 are plain tiles.
- The layout audit of guard rings and end dummies is not written.
