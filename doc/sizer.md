# Driver sizer

`sizer/csc_driver.tcl` sizes the CSC driver from its specification by the
method of "A 40-Gb/s Modulator Driver Using Cascade Swing Compensation in
90 nm CMOS", Section II-B, and writes a sizing file with the sizes and the
predictions behind them. It reads the gm/ID tables and the passive tables
that `make gmid` builds, and nothing else from simulation.

    tclsh sizer/csc_driver.tcl -spec sizer/specs/csc_driver.tcl -out FILE -report FILE.md
    tclsh sizer/csc_driver.tcl -spec ... -mode fixed_gate -out FILE

The specification file sets two dicts. `specification` holds the
requirements: swing at the specified input, load and pull-up, supplies,
input common mode, amplitude and stated range, ibias and its tolerance, the
common-mode tolerance, the corner list, and the limits of supply (with the
offset loop's reserve), gain, bandwidth, stress, pull-up density and tail
margin. `method` holds the designer's choices: the output device's gm/ID,
the mirror ratio of MD, M10's gm/ID and length, the margins of Z at both
ends of the swing, the floor on the R_Y current, the steering fractions to
try, the wiring allowance and the size of CN.

## Method

1. The swing and the load (100 ohm on chip parallel to the 100 ohm load,
   50 ohm) give the output current range, from `output_min_ma` up by
   swing / 2 / 50 ohm.
2. M11 and M13 are sized at the output gm/ID for the current at rest. Z at
   the bottom of the swing sits at VDSAT11 + 0.1 V + `z_floor_margin`; Z at
   the top sits where M13 keeps 0.1 V + `z_top_margin` under the stress
   limit. Y at both ends is Z plus M13's VGS at that current, X is M11's
   VGS at both currents.
3. MD mirrors M11 at `mirror_ratio`. M10 carries MD's current at rest, so
   the gate bias is a scaled replica of the X-node path (M10R and MDR scale
   M10 and MD by the same ratio). M10 grows until R_Y carries
   `ry_floor_ma` at the top of the swing.
4. M10's current at both X levels and the Y swing give R_Y parallel R_S and
   the divider, so R_Y and R_S.
5. R_X carries the pair's half current at rest. The tail follows from the
   share of it that the pair steers at the specified input (`steering`),
   and the pair has the most fingers that steer no more than that share.
6. The tail is widened until it keeps the tail margin at the stated common
   mode at every corner. Its reference is one finger of its own leaf, fed
   from VDD through RT.
7. Resistors are split into 5.73 um segments for the current density of
   `resistor_ua_um`; the pull-ups for the peak current at the low resistor
   corner.
8. The design swing is moved until the predicted swing at the design corner
   meets the target within 1%.

The sizer tries steering fractions from `steering_high` down in steps of
0.05 and keeps the first design that holds every bound. A specification
that no design meets is refused with every attempt and its broken bounds,
and nothing is written.

## Predictions

Every corner is solved in DC from the tables: tail reference, gate bias
replica, the tail node, X and X' with Y' and Y inside them, and Z and OUT of
each side, by nested root finding. The solution is taken at +0.25 V (OUTN at
the bottom of its swing), -0.25 V and 0 V of differential input, over the
stated input range, and with ibias 20% high or low and the common mode
0.1 V up or down.

Gain and bandwidth come from the differential half circuit at rest (nodes
g, x, y, z and out) with the devices' gm and gds at the pins, their
capacitances from the tables, CN from X to the negated OUT, M9 and M10
across the two sides, and a wiring allowance per node. The X edges come
from the current balance at X after an ideal input step, integrated over
the X capacitance at rest.

### Calibration

The allowance was calibrated on the first cut's extraction. Its extracted
wiring capacitance per net was 175 fF at X, 133 fF at Y, 275 fF at Z and
205 fF at OUT (extraction of commit 15cb2f3). With those values the
predicted bandwidth ran 1.34 times the ac bench on the extraction, because
the extraction also adds gate and strap resistance. The allowance is 1.8
times the extracted values, half of it scaled with the size of the output
stage against the first cut's, and the output device's source sees 1.5 ohm
of VSS wiring. The offset loop's reserve adds 20 fF at X and 30 fF at OUT.

| sizing | corner | predicted bw (GHz) | extracted bw (GHz) | predicted gain (dB) | extracted gain (dB) |
|---|---|---|---|---|---|
| first cut | tt | 2.770 | 2.955 | 18.45 | 18.45 |
| first cut | ss_hot | 2.485 | 2.595 | 18.56 | 17.69 |
| first cut | fs_hot | 2.532 | 2.624 | 17.03 | 16.89 |
| first cut | ff_cold | 3.489 | 3.211 | 18.71 | 18.77 |
| no-CY e | ss_hot | 2.183 | 2.258 | 14.73 | 13.99 |
| no-CY e | fs_hot | 2.341 | 2.434 | 13.79 | 13.89 |
| no-CY i | ss_hot | 2.012 | 2.092 | 14.35 | 13.09 |
| no-CY i | fs_hot | 2.126 | 2.216 | 13.25 | 12.83 |

The extracted figures are the ac bench of `signoff sim` on the extraction:
the first cut at commit 15cb2f3 with its layout, e and i from the sized
no-CY study (studies/no_cy_sizer). The bandwidth is predicted within -6% to
+9% and the gain within -0.1 dB to +1.3 dB, so the gain prediction is the
less safe of the two.

The DC solution agrees with ngspice within 2.1% in gm and 3 mV in node
voltage at every corner (note Sizer agreement with ngspice).

The X edge times are not as good. On the first cut without CY, the
schematic's prbs edges (50 ps input edges) gave 61.9 ps rising and 63.5 ps
falling at tt, ratio 0.97 (studies/no_cy, section Edges), where the sizer
predicts 87.4 ps and 76.6 ps for an ideal step, ratio 1.14, with no wiring
allowance. The sizer counts CN as a plain capacitance on the edge, which
makes the edges slow. The same study found that the stress without CY is
set by Y leading OUT by 25 to 41 ps, not by the X ratio, so the delay-ratio
bound does not predict the stress row.

## Bounds

Every bound is checked at every corner and at every operating point that
bears on it; the report lists the worst of each.

| bound | limit | where |
|---|---|---|
| stress | `stress_v` - 0.1 V on all six pairs of every MOS device | both ends of the swing, rest, end of the input range, ibias and common mode off nominal |
| tail_margin | VDS - VDSAT of M5 and M6 at least `tail_margin_v` | both ends and rest |
| y_floor | Z at least VDSAT11 + 0.1 V + `y_floor_margin` | largest output current, end of the input range |
| output_saturation | VDS13 at least VDSAT13 | largest output current |
| monotonic | the differential output rises with the input | over the stated input range |
| supply | at most `supply_ma` - `reserve_ma` | nominal, and ibias and common mode off nominal |
| resistor_density | pull-ups at most `pullup_ua_um`, others at most the kit's 500 uA/um | every operating point |
| gain, bandwidth | at least the specification's | at rest, with the allowance |
| delay_ratio | slower over faster X edge at most `delay_ratio_max` | both edges |
| swing | at least 2.0 Vppd | specified input |
| z_window, ry_floor, steering, y_divider | refused while designing | design corner |

## Fixed-gate rule and mode

The sizing file records the fixed-gate level of the driver it sizes, the
highest gate level that keeps M13 saturated at the bottom of its swing,
Y = OUT_min + VGS13(I_max) - VDSAT13, taken at the corner where it is
lowest, with the numbers at every corner. `tests/faults/y_node_fixed.tcl`
writes the y_node_fixed patch at that level.

With `-mode fixed_gate` the sizer sizes the comparison variant: no M9, M10
or replica, R_X alone feeds X, and each gate of M13 and M14 is a res_high_po
divider of VDD held by MIM capacitors at the rule's level for the variant's
own swing (the level is iterated until it moves less than 0.5 mV and is
rounded down to 1 mV). Every bound holds as in the CSC mode except the
stress of M13 and M14, which is printed per corner with its excess over the
stress limit. The file says that it is a comparison variant, not a product.

## Running time

The full product specification at eleven corners takes 60 to 90 s per
steering fraction on one core, most of it in the DC solutions; table loading
takes about 17 s. The tests (tests/test_sizer.tcl) size at tt only and take
about 40 s on one core.
