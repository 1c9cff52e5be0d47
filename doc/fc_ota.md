# Folded-cascode OTA

`fc_ota` is the integrator amplifier of the driver's offset-correction loop. It is a fully differential folded cascode on vcore (1.8 V) with an nfet input pair at 1.2 V common mode and outputs held at the `vcm` reference (0.9 V, the level of the correction pair's gates) by a common-mode feedback loop. Only nfet_01v8, pfet_01v8 (body at vcore) and MIM capacitors are used. The cell is judged on the schematic so far, because its layout is not drawn.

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

`sizer/fc_ota.tcl` reads `sizer/specs/fc_ota.tcl` (currents and, per device role, gm/ID, finger width and length) and the gm/ID tables in build/gmid, quantises every device to whole fingers of a table width, and writes `sizes/fc_ota.tcl`. `make netlists` writes `cells/fc_ota.spice` from it. The sizer also writes the predicted DC gain and node levels at every corner and the input-referred offset sigma at tt. It writes nothing when the least predicted gain is below `gain_db`, and `tests/test_fc_ota_sizer.tcl` covers the reading of the specification and the matching constants (the sizing itself needs the full tables and has no test). A run takes about a minute on one core. The offset sigma comes from the kit's VTH matching constants (3.356 mV um for the nfet and 5.856 mV um for the pfet, divided by sqrt(W L m), and for the nfet scaled by the model's geometry factor). Current factor mismatch is not in the models, so it is not predicted.

| role | devices | fingers x W / L (um) | gm/ID (1/V) | current (uA) |
|---|---|---|---|---|
| input pair | M1, M2 | 22 x 5 / 2.0 | 20 | 30 |
| top source | MP1, MP2 | 21 x 5 / 2.0 | 12 | 35 |
| CMFB share | MPF1, MPF2 | 6 x 5 / 2.0 | 12 | 10 |
| pfet cascode | MPC1, MPC2 | 6 x 5 / 0.5 | 15 | 15 |
| nfet cascode | MNC1, MNC2 | 3 x 2 / 0.5 | 15 | 15 |
| sink | MN1, MN2 | 11 x 2 / 2.0 | 15 | 15 |
| tail | MT | 42 x 2 / 2.0 | 15 | 60 |
| CMFB sense | MCA1 to MCB2 | 11 x 2 / 2.0 | 20 | 5 |

Two hazards are handled in the netlist and the sizer:

- ngspice's `m` copies an instance together with its mismatch sample, so a device of N fingers would carry the mismatch of one finger. For fc_ota the netlist writer also passes `mult=N`, which the kit divides into the mismatch. In a quick look at tt over 12 seeds (nfet, 5 / 1 um at VGS 0.8 V), the drain current spread over -2.2% to +2.2% with `m=4` alone, -2.6% to +2.6% for one finger, and -1.3% to +1.3% with `m=4 mult=4`.
- The pfet tables hold VSB = 0 only, so the pfet cascodes are predicted without body effect. The fold node then sits lower than predicted, and the 0.4 V of top-source VSD holds that margin.

The predicted offset sigma is 0.650 mV (input pair 0.334, top sources 0.403, CMFB share 0.215, sinks 0.321 mV). The predicted gain is compared with the openloop bench under Results.

## Benches

| bench | figure | how |
|---|---|---|
| openloop | dc_gain_db | ideal DC servo (1 GOhm, 1 F) from the differential output back to the inputs, so the outputs sit at vcm; gain at 1 Hz |
| loops | pm_dm_deg, pm_cm_deg | integrator of the offset loop (R_int 100 kOhm res_high_po, C_int 5 pF MIM, 50 fF per output for the correction pair), loop gain by Middlebrook's double injection at the output pins |
| offset | vos_in_mv | inputs at 1.2 V plus the negated differential output, so v(outp) - v(outn) equals the offset in series with inp times A/(1 + A) |

The loops bench runs four copies of the integrator in one AC analysis: differential and common-mode voltage injection, and differential and common-mode current injection. It forms T = (T_v T_i - 1)/(T_v + T_i + 2) for each loop. `benches/loopgain.tcl` takes the phase margin at the crossing of unity from above with the least margin, with the phase unwrapped from the lowest frequency, and `tests/test_loopgain.tcl` covers it.

The probe was cross-checked at tt by `studies/fc_ota_loops/broken_loop.tcl`, run on a copy of the loops folder of the signoff run of commit 08f2178. It breaks the differential loop at the OTA's gates and the common-mode loop at the sense gates (1 GH to keep DC, 1 GF to drive the gates), and loads the broken node with a second OTA's gates. The common-mode break leaves the path through C_int and the input pair closed, which the probe at the outputs opens.

| loop | probe | broken loop | difference |
|---|---|---|---|
| differential | 81.41 deg at 23.5 MHz | 81.41 deg at 23.5 MHz | below 0.01 deg |
| common mode | 79.71 deg at 5.41 MHz | 80.43 deg at 5.27 MHz | 0.73 deg |

## Results

From `signoff run signoff/fc_ota.toml` at commit 08f2178, on cores 6 and 7, which ended in SIGNOFF OPEN with only the four pending rows failing because no layout exists. The whole run took 12.8 s.

| row | limit | worst | where | range over the corners |
|---|---|---|---|---|
| dc_gain | at least 60 dB | 76.85 dB | ff_hot | 76.85 to 79.61 dB |
| pm_dm | at least 55 deg | 80.37 deg | ss_cold | 80.37 to 82.60 deg |
| pm_cm | at least 55 deg | 77.93 deg | ff_cold | 77.93 to 82.09 deg |
| offset | within +-4 mV | -2.17 mV | tt, 30 samples | mean -0.18 mV, sigma 0.663 mV |

The sizer's gain prediction against the openloop bench, in dB:

| corner | tt | tt_cold | tt_hot | ss_cold | ss_hot | ff_cold | ff_hot | sf_cold | sf_hot | fs_cold | fs_hot |
|---|---|---|---|---|---|---|---|---|---|---|---|
| predicted | 78.73 | 79.52 | 76.56 | 80.25 | 77.26 | 78.77 | 75.96 | 79.48 | 76.49 | 79.48 | 76.67 |
| bench | 78.92 | 79.09 | 77.25 | 79.61 | 77.66 | 78.58 | 76.85 | 78.99 | 77.19 | 79.18 | 77.30 |

Unity loop gain is at 23.5 MHz (differential) and 5.4 MHz (common mode) at tt. The measured offset sigma is within 2% of the prediction. |mean| + 3 sigma is 2.17 mV against the 2 mV design target, and the mean of 30 samples is mostly sampling spread.

## Fault

`ota_finger_removed` (tests/faults/ota_finger_removed.patch) takes one of
the 22 fingers of M1 out of the sizing file, so the schematic and the later
layout change alike. signoff run of commit 8b1925e with the fault in
`signoff/fc_ota.toml`, on cores 6 and 7: the offset row reads -4.48 mV as
|mean| + 3 sigma over the 30 samples at tt (against -2.17 mV without the
fault), outside +-4 mV, so the fault is caught on the schematic.

## Layout, not in the product yet

A first layout is kept as a patch (studies/fc_ota_layout/layout.patch): a
pfet tile in its own n-well with an n-tap ring at vcore, the input pair as
one row of 22 two-finger units in the order `abbaabbaabb aabbaabbaab` with
end dummies and a closed p-tap ring (the centroids 0.42 um apart, because 11
units a side cannot share one centroid in a single row), every other device
its own tile placed by the driver's annealing and routing, and one Magic run
per cell. The driver's GDS stays the same under it. With it, drc, lvs and
pex of fc_ota pass in signoff, and on the extraction (run of its commit
dfc4bac on two cores) dc_gain reads 77.03 dB at ss_hot (77.03 to 80.41 dB)
and the offset 2.55 mV as |mean| + 3 sigma at tt (mean 0.37 mV, sigma
0.727 mV). The fault ota_finger_removed, rebuilt with the layout, read
-4.08 mV, caught by 0.08 mV.

It is not in the product for two reasons. The signoff run of fc_ota took
about 37 minutes on two cores, which CI cannot afford beside the driver.
And the loops bench gives the integrator no DC path at its outputs: on the
schematic the offset is exactly zero, so the outputs sit at vcm, but the
extraction's offset (0.5 mV) saturates them (1.114 V and 0.224 V at tt), and
pm_dm and pm_cm read no value at seven corners. The bench needs a DC servo
at the outputs, as the openloop bench has.

LVS reads `m` only: the netlist passes LVS because every fc_ota instance
carries `m=N` beside `mult=N`, and a copy with `mult=N` alone failed LVS.

## Open

- Layout (common-centroid input pair, interdigitated cascodes and sources), drc, lvs and pex. LVS has not yet seen the `mult` property.
- The fault is judged on the schematic only, as the rows are.
- Offset over 200 samples in `make characterise`.
