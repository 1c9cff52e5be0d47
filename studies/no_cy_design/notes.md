# No-CY driver design against the product specification

We looked for method choices with which the sizer accepts the product
specification (sizer/specs/csc_driver.tcl) and which hold the rows on the
extraction of the layout of commit a761b50. The sizer writes no capacitor
at Y.

## How the runs were made

- `tclsh studies/no_cy_design/predict.tcl SPEC SIZES CORNER...` prints the
  sizer's gain, bandwidth, swing and supply for a given sizing file.
- `tclsh studies/no_cy_design/run.tcl NAME SIZES CORE BENCH:CORNER...` puts a
  copy of the committed tree (`git archive HEAD`) in build/dz/NAME/tree with
  the sizing as sizes/csc_driver.tcl, runs `make netlists layout` and
  `signoff run signoff/csc_driver.toml --only drc,lvs,pex`, and then
  `signoff sim signoff/csc_driver.toml BENCH --corner C --out build/dz/NAME/BENCH/C`
  without --schematic, that is on the extraction. The worktree's sizes/ and
  cells/ are not touched.
- `tclsh studies/no_cy_sizer/bounds.tcl SPEC STEERING SIZES` prints every bound
  of the sizer's design at one steering fraction and writes the sizing even
  when a bound is broken.
- The nfet W = 0.8 um tables (MDR of the first cut) were made with
  `tclsh gmid/sweep.tcl -out build/gmid -corners "ss_hot fs_hot tt_hot ff_hot" -devices nfet -widths 0.8`
  so that predict.tcl can read the first cut. The sizer never draws 0.8 um.

## Calibration

Sizing e (studies/no_cy_sizer/e-80.tcl) and the first cut
(`git show main:sizes/csc_driver.tcl`) were extracted at commit 739ffdb and
run with ac at ss_hot, fs_hot, tt_hot and ff_hot. Both passed DRC and LVS
(areas 101,450 and 121,200 um2). Per-net wiring capacitance
(studies/no_cy_layout/parasitics.tcl):

| sizing | x | xb | y | yb | z | zb | outp | outn |
|---|---|---|---|---|---|---|---|---|
| first cut | 149 | 149 | 147 | 144 | 266 | 258 | 261 | 278 |
| e | 144 | 142 | 114 | 116 | 263 | 258 | 184 | 207 |

Allowance trials on sizing e, wiring_ff = k times e's nets (x 143, y 115,
z 260, out 196):

| k | output_source_ohm | ss_hot | fs_hot | tt_hot | ff_hot |
|---|---|---|---|---|---|
| old constants | 1.5 | 2.183 GHz, 14.73 dB | 2.341, 13.79 | 2.252, 14.27 | 2.385, 12.13 |
| 1.5 | 2.5 | 2.447, 14.18 | 2.635, 13.20 | 2.507, 13.70 | 2.622, 11.55 |
| 1.6 | 3.5 | 2.314, 13.66 | 2.507, 12.65 | 2.371, 13.17 | 2.484, 10.99 |
| extraction | | 2.505, 13.92 | 2.684, 13.83 | 2.614, 14.33 | 2.692, 14.49 |

We kept k = 1.5 (wiring_ff {x 214 y 172 z 390 out 294}) and took
output_source_ohm 2.2, the value at which ss_hot is at most 0.5 dB high and
fs_hot and tt_hot at most 0.5 dB low. The final table is in the sizer note,
section Calibration. The schematic ac of e at ff_hot gives 13.11 dB, so the
sizer is about 1 dB low against the schematic at ff_hot, and the extraction
adds another 1.4 dB there. The cause was not found.

## Sizer fix

The pull-ups were sized for the design swing asked, which the swing loop
sets well under the target (2.26 Vppd asked for 3.0 Vppd in spec A), so RPN
came out at 583 uA/um at ff_cold. The pull-ups are now sized for the larger
of the asked and the target swing.

## Candidates

Every spec is in specs/ and differs from the product specification only in
the entries named. The limits are never changed. "tail_margin 0.11" is the
method's own design margin; the bound stays 0.1 V. The predictions are with
the recalibrated allowance.

| run | spec changes | steering | broken bounds (predicted) |
|---|---|---|---|
| base | none | 0.90 | tail_margin 0.09999 fs_hot, supply 72.47 mA ff_cold, gain 13.30 dB ff_hot, bandwidth 1.927 GHz ss_hot |
| base | none | 0.85 | tail_margin 0.09984 fs_hot, supply 75.73 mA ff_cold, gain 12.65 dB ff_hot, bandwidth 1.943 GHz ss_hot |
| A | swing 3.0, ry_floor 3.0, tail_margin 0.11 | 0.90 | RPN 582.8 uA/um ff_cold (before the fix), gain 12.14 dB ff_hot, bandwidth 2.417 GHz ss_hot, delay ratio 2.06 ff_cold |
| B | A with swing 2.8, output_gmid 6 | 0.90 | y_floor 0.009 V fs_hot, not monotonic ss_cold, RPN 765 uA/um (before the fix), gain 11.28 dB ff_hot, delay ratio 3.11 |
| C | A with swing 2.8, delay_ratio_max 2.5 | 0.90 | y_floor 0.001 V fs_hot, not monotonic tt_cold, gain 11.65 dB ff_hot, bandwidth 2.335 GHz ss_hot, delay ratio 3.48 |
| D | A with delay_ratio_max 2.5 | 0.95 | gain 12.89 dB ff_hot, bandwidth 2.338 GHz ss_hot |

Each was run as `tclsh studies/no_cy_sizer/bounds.tcl studies/no_cy_design/specs/X.tcl STEERING build/dz/s/X-STEERING.tcl`
(the base runs with sizer/specs/csc_driver.tcl). A and B ran before the
pull-up fix, C and D after it. No design was accepted.

D is the closest: its supply is 63.99 mA at ff_cold (limit 67), stress
1.76 V on M14 at ss_cold, tail margin 0.110 V at fs_hot, swing 2.226 Vppd
at ff_hot, and only gain at ff_hot and bandwidth at ss_hot are broken.
delay_ratio_max was raised to 2.5 for C and D because the X edge model
counts CN as a plain capacitance and the no-CY study found the stress set
by the Y lead over OUT, not by the X ratio; the stress is checked on the
extraction instead. The sizing is studies/no_cy_design/d-95.tcl.

## D on the extraction

`tclsh studies/no_cy_design/run.tcl D studies/no_cy_design/d-95.tcl 6 ac:...`
and `... 7 prbs:...` at commit efb9cd9. DRC and LVS pass, area 112,530 um2.

| bench | corner | figures | rows |
|---|---|---|---|
| ac | ss_hot | 15.534 dB, 2.226 GHz | gain met, bandwidth missed |
| ac | fs_hot | 15.416 dB, 2.395 GHz | gain met, bandwidth missed |
| ac | ff_hot | 15.619 dB, 2.412 GHz | gain met, bandwidth missed |

The predictions were 2.338, 2.515 and 2.542 GHz, so the sizer is 5% fast
on D, and the bandwidth row fails at ss_hot, fs_hot and ff_hot on the
extraction. The gain at ff_hot was predicted 12.89 dB and is 15.62 dB.

Not run, because the 80 minute time box ran out (an ac run on this
extraction took 3 to 5 minutes): ac at tt_hot, tt, tt_cold, ss_cold,
ff_cold, sf_cold, sf_hot, fs_cold, and every prbs run. The prbs run at
ss_hot was started and stopped before it finished, so stress, swing,
supply and pull-up density on the extraction are not known for D. The ac
run was stopped after ff_hot to free its core for the calibration
predictions.

## Open

- No method choice tried gives a design that the sizer accepts. Bandwidth
  at ss_hot and the gain at ff_hot are broken in every candidate, and the
  gain bound at ff_hot is about 2.7 dB on the safe side.
- D misses the bandwidth row on the extraction by 11% at ss_hot. A smaller
  pair (lower steering) or a lower swing would be the next step, but lower
  swing broke the y_floor and monotonic bounds in B and C.
