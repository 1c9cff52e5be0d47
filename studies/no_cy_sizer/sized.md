# Driver without CY, sized by the sizer

We size the driver without the Y capacitors by the method of the sizer
only, and look for the method choices that bring the Y edge closer to the
OUT edge and hold the stress row. No capacitor or RC network is placed at
Y, so Y is driven only by M9/M10 and by R_Y and R_S.

## How the runs were made

All runs are on the working tree of branch explore2, on top of commit
6c0fbb3, with the fix to the sizer's sizing writer described under
Sizer findings.

- Every spec copy in `specs/` is `sizer/specs/csc_driver.tcl` with the
  entries of the table below changed. Each one loosens the tail margin
  (0.08 V or 0.04 V instead of 0.1 V) and starts the steering search at 0.8,
  because with the method's defaults no steering fraction holds every bound
  (see First result).
- `tclsh studies/no_cy_sizer/bounds.tcl SPEC 0.8 SIZES` makes the sizer's design
  at steering 0.8, prints every bound's worst value and the predictions at
  every corner, and writes the sizes file even when a bound is broken. Such
  a file is for study only. All designs below are at steering 0.8.
- `tclsh studies/no_cy_sizer/screen.tcl NAME SIZES CORE CORNER...` writes the
  netlist into `build/v/NAME`, runs `signoff sim signoff/csc_driver.toml ac`
  and `prbs` with `--schematic` at each corner on one core, and then
  `edges.tcl` on the prbs run.
- `edges.tcl` is the script of the earlier study (Driver without the Y
  capacitors) with two more figures: the peak of Z and Z' within the bit
  after each settled edge, and the largest overshoot of the rising Y node
  over its level two bits later. The lead is the 50% time of Y minus that
  of OUTN, for the falling and the rising OUTN edge, at the settled edges.

| spec | changes from the method's defaults |
|---|---|
| a2 | swing_vppd 3.0, tail_margin 0.08 |
| b2 | a2 with cascode_length 0.5 |
| c2 | a2 with cascode_length 1.0 |
| d2 | a2 with output_gmid 5, tail_margin 0.04 |
| e | a2 with ry_floor_ma 3.0, tail_margin 0.04 |
| f | c2 with output_gmid 5, tail_margin 0.04 |
| g | f with ry_floor_ma 2.5 |
| h | c2 with swing_vppd 2.6 |
| i | e with cascode_length 0.5, output_gmid 5 |
| j | e with output_gmid 5 |

Every spec copy also sets steering_high 0.8. In g the floor is 2.5 mA
because at 3.0 mA the sizer stops in the RB sizing (see Sizer findings).

## First result: the sizer refuses the method's defaults

`tclsh sizer/csc_driver.tcl -spec sizer/specs/csc_driver.tcl` refuses. From
steering 0.95 to 0.85 the predicted bandwidth is under 2.5 GHz (2.36 to
2.42 GHz at tt, the first corner listed, with 7 to 19 bounds broken), and
from 0.80 down the tail misses its 0.1 V margin at fs_hot or ss_hot even at
400 fingers (0.066 V at 0.80, -0.218 V at 0.50). With swing_vppd 3.0 it
still refuses in the same way, and also with cascode_length 0.5 or 1.0 or
output_gmid 5 added. These were the first runs of specs a2 to d2 before the
tail margin and the steering start were changed.

## Predictions of the sizer at steering 0.8

Bandwidth is the sizer's estimate for the extraction (wiring allowance
included). Worst corner in parentheses.

| spec | M9 (fingers x 2 um, L) | M11 fingers (7 um) | R_Y / R_S (ohm) | tail (mA) | bandwidth (GHz) | gain (dB) | swing at tt (Vppd) | broken bounds |
|---|---|---|---|---|---|---|---|---|
| a2 | 6, 0.15 | 52 | 678 / 1448 | 4.18 | 1.96 (fs_hot) | 13.31 (ff_hot) | 3.02 | supply 67.3 mA, gain, bandwidth |
| b2 | 12, 0.5 | 51 | 731 / 1624 | 3.99 | 1.82 (fs_hot) | 14.09 (ff_hot) | 3.01 | bandwidth |
| c2 | 22, 1.0 | 51 | 728 / 1618 | 4.00 | 1.60 (fs_hot) | 14.26 (ff_hot) | 3.01 | bandwidth |
| d2 | 4, 0.15 | 31 | 619 / 1294 | 3.81 | 1.95 (ss_hot) | 13.00 (ff_hot) | 3.01 | y_floor 0.066 V, gain, bandwidth |
| e | 20, 0.15 | 37 | 364 / 735 | 6.57 | 2.31 (ss_hot) | 13.10 (ff_hot) | 3.02 | y_floor 0.068 V, supply 68.8 mA, RPN 583 uA/um, gain, bandwidth, delay ratio 2.33 |
| f | 17, 1.0 | 30 | 595 / 1262 | 3.91 | 1.56 (fs_hot) | 13.84 (ff_hot) | 2.99 | y_floor 0.074 V, gain, bandwidth, delay ratio 1.53 |
| g | 34, 1.0 | 27 | 435 / 896 | 4.90 | 1.47 (ss_hot) | 13.35 (ff_hot) | 3.05 | y_floor 0.023 V, RPN 518 uA/um, gain, bandwidth, delay ratio 2.09 |
| h | 24, 1.0 | 45 | 736 / 1637 | 3.99 | 1.64 (fs_hot) | 13.07 (ff_hot) | 2.62 | gain, bandwidth |
| i | 27, 0.5 | 23 | 353 / 731 | 5.79 | 1.87 (ss_hot) | 12.49 (ff_hot) | 2.94 | y_floor -0.010 V, monotonic (ss_cold), RPN 570 uA/um, gain, bandwidth, delay ratio 2.54 |
| j | 11, 0.15 | 24 | 351 / 725 | 5.79 | 2.14 (ss_hot) | 12.31 (ff_hot) | 3.02 | y_floor -0.018 V, monotonic (ss_cold), supply 69.6 mA, RPN 593 uA/um, gain, bandwidth, delay ratio 2.81 |

## Schematic results

Each row is one `screen.tcl` run. Stress is the bench's vpair_max, with the
device, pair and time that set it. The lead and the overshoot are from
`edges.tcl`; a blank means the run predates that figure.

| spec | corner | swing (Vppd) | stress (V) | set by | Y minus OUTN, falling / rising (ps) | Y overshoot (V) | bandwidth (GHz) | gain (dB) | supply (mA) | pull-up (uA/um) |
|---|---|---|---|---|---|---|---|---|---|---|
| a2 | tt | 3.243 | 1.959 | M11 DS (43.67 ns) | -51.8 / -47.8 |  | 2.926 | 16.78 | 49.85 | 332 |
| a2 | sf_cold | 3.583 | 2.121 | M12 DS (46.67 ns) | -44.2 / -41.7 |  | 3.443 | 18.28 | 47.74 | 317 |
| b2 | tt | 3.176 | 1.918 | M12 DS (46.69 ns) | -51.2 / -46.8 |  | 2.794 | 17.03 | 48.23 | 378 |
| b2 | sf_cold | 3.409 | 2.052 | M11 DS (52.17 ns) | -40.8 / -38.5 |  | 3.486 | 18.27 | 46.14 | 345 |
| c2 | tt | 3.150 | 1.813 | M12 DS (30.2 ns) | -48.7 / -45.5 | 0.417 | 2.601 | 17.05 | 48.54 | 376 |
| c2 | sf_cold | 3.383 | 1.948 | M11 DS (63.68 ns) | -37.5 / -36.5 |  | 3.307 | 18.21 | 46.65 | 343 |
| c2 | ff_cold | 3.350 | 1.862 | M12 DS (46.66 ns) | -39.1 / -40.3 | 0.469 | 3.030 | 17.14 | 59.94 | 468 |
| c2 | ss_hot | 3.000 | 1.936 | M14 DS (10.61 ns) | -58.2 / -52.2 | 0.419 | 2.355 | 16.93 | 40.13 | 318 |
| c2 | fs_hot | 2.879 | 1.770 | M13 DS (10.09 ns) | -61.2 / -56.2 | 0.340 | 2.171 | 15.98 | 50.66 | 413 |
| d2 | tt | 3.214 | 1.981 | M11 DS (43.63 ns) | -44.3 / -42.5 | 0.572 | 4.036 | 16.59 | 48.98 | 375 |
| d2 | sf_cold | 3.691 | 2.185 | M12 DS (30.13 ns) | -38.2 / -37.4 |  | 4.554 | 18.09 | 48.10 | 356 |
| d2 | ff_cold | 3.249 | 2.063 | M11 DS (7.123 ns) | -37.0 / -37.6 | 0.636 | 4.899 | 16.43 | 60.74 | 461 |
| d2 | ss_hot | 2.997 | 1.999 | M14 DS (3.586 ns) | -52.9 / -49.1 | 0.544 | 3.406 | 16.29 | 40.23 | 315 |
| d2 | fs_hot | 2.719 | 1.819 | M13 DS (3.087 ns) | -50.7 / -48.3 | 0.427 | 3.530 | 15.00 | 50.38 | 404 |
| e | tt | 3.020 | 1.883 | M11 DS (14.12 ns) | -30.2 / -34.5 | 0.448 | 4.897 | 15.99 | 54.37 | 462 |
| e | sf_cold | 3.429 | 2.016 | M11 DS (57.61 ns) | -25.9 / -30.8 | 0.528 | 5.571 | 17.55 | 53.41 | 455 |
| e | ff_cold | 3.229 | 1.928 | M12 DS (37.6 ns) | -25.7 / -31.3 | 0.491 | 6.152 | 16.45 | 66.37 | 615 |
| e | ss_hot | 2.831 | 1.885 | M11 DS (63.64 ns) | -34.3 / -37.7 | 0.413 | 4.201 | 15.61 | 44.86 | 346 |
| e | fs_hot | 2.620 | 1.751 | M12 DS (58.12 ns) | -35.1 / -38.3 | 0.361 | 4.349 | 14.72 | 55.80 | 463 |
| f | tt | 3.142 | 1.789 | M11 DS (7.158 ns) | -41.0 / -40.8 | 0.378 | 3.610 | 16.70 | 49.30 | 379 |
| f | sf_cold | 3.546 | 1.978 | M12 DS (34.64 ns) | -32.9 / -34.5 | 0.499 | 4.320 | 17.94 | 48.90 | 357 |
| f | ff_cold | 3.202 | 1.838 | M11 DS (38.63 ns) | -32.4 / -35.9 | 0.417 | 4.405 | 16.38 | 61.17 | 483 |
| f | ss_hot | 2.984 | 1.877 | M14 DS (3.587 ns) | -50.8 / -47.8 | 0.351 | 3.034 | 16.59 | 40.44 | 320 |
| f | fs_hot | 2.739 | 1.742 | M14 DS (3.575 ns) | -50.7 / -48.8 | 0.267 | 2.952 | 15.45 | 50.24 | 411 |
| g | tt | 3.110 | 1.666 | M14 DS (3.282 ns) | -24.0 / -34.9 | 0.213 | 3.585 | 16.24 | 51.95 | 399 |
| g | sf_cold | 3.597 | 1.786 | M12 DS (34.64 ns) | -19.0 / -31.2 | 0.301 | 4.380 | 17.63 | 52.62 | 413 |
| g | ff_cold | 3.279 | 1.673 | M12 DS (12.13 ns) | -19.6 / -31.9 | 0.256 | 4.580 | 16.16 | 64.39 | 534 |
| g | ss_hot | 2.871 | 1.710 | M14 DS (3.576 ns) | -28.5 / -38.5 | 0.173 | 2.953 | 15.94 | 42.36 | 301 |
| g | fs_hot | 2.623 | 1.636 | M14 DS (3.556 ns) | -30.8 / -39.6 | 0.138 | 2.853 | 14.84 | 52.03 | 389 |
| h | tt | 2.719 | 1.791 | M14 DS (3.587 ns) | -38.9 / -36.7 | 0.318 | 2.905 | 15.81 | 43.89 | 374 |
| h | sf_cold | 2.925 | 1.850 | M11 DS (63.66 ns) | -29.2 / -29.1 | 0.393 | 3.737 | 16.99 | 42.29 | 342 |
| h | ff_cold | 2.908 | 1.785 | M11 DS (52.15 ns) | -31.1 / -32.7 | 0.377 | 3.569 | 16.03 | 54.39 | 465 |
| h | ss_hot | 2.602 | 1.908 | M13 DS (10.11 ns) | -47.9 / -42.1 | 0.314 | 2.575 | 15.67 | 36.32 | 316 |
| h | fs_hot | 2.485 | 1.773 | M14 DS (3.589 ns) | -50.6 / -46.2 | 0.262 | 2.383 | 14.75 | 45.78 | 411 |
| i | tt | 2.943 | 1.713 | M12 DS (6.127 ns) | -25.6 / -34.4 | 0.294 | 4.878 | 15.45 | 52.35 | 442 |
| j | tt | 3.024 | 1.838 | M11 DS (3.608 ns) | -30.6 / -36.0 | 0.428 | 5.552 | 15.43 | 54.28 | 462 |

The runs of a2 to d2 at tt and sf_cold came first, and c2 and d2 were then
run again at tt with the other three corners. The second tt runs gave the
same figures and added the overshoot.

## Extraction

Two designs were taken to the layout: the sizes file copied to
`sizes/csc_driver.tcl`, `make netlists layout`, `signoff run
signoff/csc_driver.toml --only lvs` (passed for both), then `signoff sim
signoff/csc_driver.toml BENCH --corner C --out build/x/NAME/...` without
`--schematic`. The committed sizing was put back afterwards.

| spec | bench | corner | extracted | schematic | sizer |
|---|---|---|---|---|---|
| e | ac | ss_hot | 2.258 GHz, 13.99 dB | 4.201 GHz, 15.61 dB | 2.306 GHz, 15.62 dB |
| e | ac | fs_hot | 2.434 GHz, 13.89 dB | 4.349 GHz, 14.72 dB | 2.453 GHz, 14.76 dB |
| e | prbs | sf_cold | swing 3.199 Vppd, stress 1.733 V (M12, Z' to VSS), supply 52.26 mA, pull-up 438 uA/um | 3.429 Vppd, 2.016 V | |
| e | prbs | ff_cold | swing 2.990 Vppd, stress 1.644 V (M12, Z' to VSS), supply 64.65 mA, pull-up 569 uA/um | 3.229 Vppd, 1.928 V | |
| i | ac | ss_hot | 2.092 GHz, 13.09 dB | 4.032 GHz, 14.99 dB | 1.870 GHz, 14.99 dB |
| i | ac | fs_hot | 2.216 GHz, 12.83 dB | | 1.974 GHz, 13.93 dB |

The first layout of e was built from widths written as whole numbers and
did not match its schematic (see Sizer findings). Its figures (2.291 GHz,
11.99 dB at ss_hot, stress 1.656 V at sf_cold) are void and are not in the
table.

## What the runs show

- A longer M9/M10 does not move the Y edge towards OUT. The lead at tt
  falls only from 51.8 ps (L 0.15 um, a2) to 51.2 ps (0.5 um, b2) and
  48.7 ps (1.0 um, c2) on the falling OUTN edge. The stress still drops
  (1.96, 1.92, 1.81 V at tt, 2.12, 2.05, 1.95 V at sf_cold), which we
  ascribe to the larger drain capacitance of the longer M9 at Y. That
  damps the kick from OUT, and acts as a small CY. It costs bandwidth
  (schematic 2.93, 2.79, 2.60 GHz at tt, sizer 1.96, 1.82, 1.60 GHz at the
  worst corner).
- A lower Y impedance (ry_floor_ma 3.0, e) gives the largest bandwidth of
  all designs and the shortest lead (26-35 ps on the falling edge). This is
  because the sizer widens M10, which lowers the X impedance and raises the
  tail current. It does not lower the Y overshoot (0.36-0.53 V), and the
  stress on the schematic is 2.02 V at sf_cold in M11 (Z to VSS).
- A higher output current density (output_gmid 5, d2) gives fewer output
  fingers (31 instead of 52) and 38% more schematic bandwidth at tt
  (4.04 against 2.93 GHz), but the largest Y overshoot (0.43-0.64 V) and
  stress (2.19 V at sf_cold). The sizer predicts almost no gain in bandwidth
  for it (1.95 against 1.96 GHz at the worst corner).
- The combination of all three (g: L 1.0 um, output_gmid 5, ry_floor_ma
  2.5) holds the stress best, at 1.64-1.79 V on the schematic at the five
  corners, with the lowest overshoot (0.14-0.30 V) and a lead of 19-31 ps
  on the falling edge. The sizer predicts 1.47 GHz at ss_hot for it.
- i (L 0.5 um, output_gmid 5, ry_floor_ma 3.0) is between e and g: stress
  1.71, 1.88 and 1.77 V at tt, sf_cold and ss_hot, 4.03 GHz at ss_hot on the
  schematic, 2.09 GHz on the extraction.
- The extraction lowers the stress by 0.28 V at sf_cold and ff_cold for e,
  more than the tens of mV seen before, so the 1.88 V schematic aim is
  conservative. It keeps 52-56% of the schematic bandwidth.
- No design meets the bandwidth row on the extraction. The best is e, at
  2.26 GHz at ss_hot. The extraction also takes 0.9-1.9 dB of gain, so e
  misses the gain row at ss_hot and fs_hot (13.99, 13.89 dB), and its
  pull-up reaches 569 uA/um at ff_cold.
- The stress on the schematic sometimes peaks at the first edges of the run
  (3.1-3.6 ns, M13/M14), not at a settled edge. Those peaks were not looked
  into.

The best spec copy is `specs/e.tcl`, for its bandwidth and its extracted
stress. It misses bandwidth, gain and pull-up density on the extraction,
and needs the tail margin loosened to 0.04 V. For the stress alone,
`specs/g.tcl` is the best.

## Sizer findings

- The sizing writer wrote whole-number widths without a decimal point
  (`width 5`), and `layout/tile.tcl` divides the width by the number of
  splits in Tcl, which then divides as integers. Every 5 um finger was
  drawn 4 um wide and every 7 um finger 6 um wide (LVS: M5 944 against
  1180 um, M11 222 against 259 um). The writer now keeps the decimal point
  (`sizer::device_text`, tested in `tests/test_sizer.tcl`). The division in
  `layout/tile.tcl` is unchanged and will fail the same way for any
  hand-written whole-number width.
- The bandwidth prediction matches the extraction for e within 2% (2.306
  against 2.258 GHz at ss_hot, 2.453 against 2.434 GHz at fs_hot), but is
  11% low for i (1.870 against 2.092 GHz, 1.974 against 2.216 GHz), which
  has 23 output fingers. The wiring allowance is a fixed capacitance per
  node and does not shrink with the output devices, so designs with fewer
  output fingers are predicted too slow.
- The gain prediction is the schematic's. It is 0.9-1.9 dB above the
  extraction for e and i, so the gain bound passes designs that miss the
  gain row on the extraction.
- The transient stress is not predicted. The sizer's DC stress bound
  reads 1.73-1.78 V for every design, while the schematic prbs gives
  1.64-2.19 V.
- With ry_floor_ma 3.0 and output_gmid 5 together (g at 3.0 mA), the
  sizer stops with an error instead of a refused bound: "2951 ohm in series
  of 1.41 um segments carries 400 uA/um", from the RB resistor, whose width
  is fixed at 1.41 um.
- The tail bound is the one that decides the steering. Below steering 0.8
  the tail misses its margin at ss_hot or fs_hot at 400 fingers for every
  spec copy, and above 0.8 the bandwidth is broken.

## Not run

- The schematic runs of a2 and b2 at ff_cold, ss_hot and fs_hot, and of i
  and j at ff_cold and fs_hot, for lack of time.
- The extraction at any corner other than those in the table, and the
  prbs bench on the extraction of i.
- The powerup bench, and the prbs bench with ibias or the common mode moved.
- Any steering fraction other than 0.8, and any design with every bound
  held. The sizer's own choice of steering was not used: it refused a2 to
  d2 at every fraction, and every design at 0.8 breaks at least one bound.
  The full search was not run for e to j.
