# Driver without the Y capacitors

We look for a sizing of the CSC driver that holds every row without CY and
CYB, the 400 fF MIM capacitors from Y and Y' to VSS. The specification allows
no RC network at a cascode gate, so both must go.

## Method

Every figure below is from the schematic unless it says otherwise. The runs
use the scripts in this folder:

- `run.tcl VARIANT CORE CORNER...` copies the bench files to
  `build/v/VARIANT`, writes the netlist from `variants/VARIANT.tcl` and runs
  `signoff sim signoff/csc_driver.toml prbs --schematic --corner C` on one
  core, then `edges.tcl` and `dc.tcl` on the run.
- `edges.tcl RUN_FOLDER` reads the prbs rawfile and times the inner nodes at
  the input edges that have two equal bits on each side (8 edges of each
  polarity in the PRBS7 window). The 10-90% and 50% times are taken from the
  middle of the input ramp's start, with the levels at the start and two bits
  later. It also gives the largest OUTN-Z (M13) and OUTP-Z' (M14) within the
  bit after each edge.
- `dc.tcl HEADER NETLIST FOLDER` gives the operating point at a DC input of
  +0.25 V differential at common mode 1.2 V with 100 ohm loads to VDD, and a
  DC sweep from -0.6 V to +0.6 V (the M11 side). HEADER is the corner's model
  header from a signoff run folder.
- `derive.tcl` writes a variant from a sizes file with some fields changed.

## Baseline: first cut with CY and CYB removed

Commit 15cb2f3 with the two capacitors deleted from `sizes/csc_driver.tcl`,
`make netlists`, then `signoff sim ... prbs --schematic` at five corners
(runs in `build/s0`).

| corner | swing (Vppd) | stress (V) | set by | supply (mA) | pull-up density (uA/um) |
|---|---|---|---|---|---|
| tt | 3.678 | 2.071 | M13 DS | 55.96 | 390.8 |
| ff_cold | 3.629 | 2.111 | M14 DS | 61.55 | 475.3 |
| sf_cold | 3.529 | 2.336 | M13 DS | 50.08 | 385.6 |
| ss_hot | 3.604 | 1.983 | M14 DS | 52.22 | 316.0 |
| fs_hot | 3.408 | 1.791 | M14 DS | 66.17 | 397.1 |

The pull-up density at ff_cold (475 uA/um, in RY) breaks the 400 uA/um bound
that the sizer will hold, though not the 500 uA/um row.

### Edges

| corner | X rise 10-90 (ps) | X fall 10-90 (ps) | rise/fall | Y 10-90 (ps) | OUTN 10-90, falling / rising (ps) | Y minus OUTN at 50%, OUTN falling / rising (ps) |
|---|---|---|---|---|---|---|
| tt | 61.9 | 63.5 | 0.97 | 40.7 | 89.3 / 87.4 | -36.6 / -31.6 |
| ff_cold | 52.5 | 54.5 | 0.96 | | 62.0 / 75.4 | -31.7 / -24.8 |
| sf_cold | 59.5 | 62.5 | 0.95 | | 102.6 / 93.0 | -35.8 / -25.8 |
| ss_hot | 68.6 | 70.2 | 0.98 | | 121.3 / 96.1 | -41.1 / -38.8 |
| fs_hot | 66.4 | 67.2 | 0.99 | | 89.8 / 85.2 | -38.3 / -37.6 |

The X edges are symmetric. The rising X edge is not the slow one, so the
X rise/fall ratio does not explain the stress and is not worth bounding.

What the runs show instead is that Y leads OUTN by 25 to 41 ps on both edges.
Y has a 10-90% time of about 41 ps at tt, because its node is only
R_Y || R_S = 163 ohm against the M13 gate (about 115 fF effective, from the
edge time). OUTN is loaded by 50 ohm (pull-up and load in parallel) and about
800 fF (load, pads, M13 drain, pull-up poly), and has a 10-90% time of about
88 ps. At tt the 50% times from the input edge are X 59 ps, Y 55 ps, Z 60 ps
and OUTN 92 ps, so Y and Z are done before OUTN has moved.

The lead only hurts on the falling OUTN edge. There Y and Z fall while OUTN
is still high, and M13 sees OUTN - Z of 2.07 V at tt. On the rising edge Y
and Z rise early while OUTN is low, which lowers OUTN - Z (1.62 V at tt).
A lag would do the reverse. The time mismatch to remove is therefore between
Y and OUT, and its cost is the Y swing times the fraction of it that is done
before OUT moves. The fixed-gate fault in the note Driver sizing, first cut
(no Y swing at all) reads 1.71 V at tt on the extraction at 0.5 Vppd, less
than this baseline's 2.07 V.

### DC at +0.25 V differential, common mode 1.2 V

| corner | X | X' | Y | Y' | Z | OUTN | tail VDS - VDSAT | M11 VDSAT | Z - VDSAT11 | supply (mA) | DC transfer |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.202 | 0.655 | 1.551 | 2.302 | 0.412 | 1.411 | -0.065 | 0.226 | 0.186 | 56.35 | folds back beyond 0.35 V |
| ff_cold | 1.101 | 0.607 | 1.569 | 2.267 | 0.521 | 1.454 | +0.001 | 0.135 | 0.386 | 62.20 | monotonic to 0.5 V |
| sf_cold | 1.121 | 0.556 | 1.343 | 2.298 | 0.306 | 1.517 | +0.034 | 0.167 | 0.139 | 50.83 | folds back |
| ss_hot | 1.258 | 0.717 | 1.591 | 2.279 | 0.404 | 1.361 | -0.139 | 0.311 | 0.093 | 52.76 | folds back |
| fs_hot | 1.299 | 0.787 | 1.776 | 2.320 | 0.515 | 1.300 | -0.189 | 0.306 | 0.209 | 66.41 | folds back |

The tail is in triode or at its edge at every corner, and the Z floor
(VDSAT11 + 0.1 V) is missed at ss_hot.

## First attempts

Each variant is the baseline with the changes listed (files in `variants/`).
Runs: `tclsh studies/no_cy/run.tcl VARIANT CORE tt sf_cold` on the
working tree of this branch after commit 15cb2f3.

| variant | changes from the baseline |
|---|---|
| b | RY, RYB, RS, RSB twice the value (segment lengths 29.8 and 43.3 um) |
| c | M4 4.0 um wide, so the tail mirror ratio halves |
| d | b and c together |
| e | d, and M9, M10 5 fingers (10 um), MDR 1.0 um, M5, M6 30 fingers, M4 6.0 um |
| f | e with R_Y and R_S 1.5 times the baseline (22.05 and 32.13 um) |
| g | e with M9, M10 4 fingers and MDR 1.25 um |

In e, f and g the M9/M10 to M10R ratio equals the MD to MDR ratio (10, 10
and 8). In the baseline they are 20 and 12.5.

| variant | corner | swing (Vppd) | stress (V) | set by | supply (mA) | X rise/fall | Y minus OUTN, falling / rising (ps) | tail VDS - VDSAT | X, X', Y, Y', Z at +0.25 V |
|---|---|---|---|---|---|---|---|---|---|
| b | tt | 1.005 | 2.815 | | 24.2 | | | | |
| b | sf_cold | 0.158 | 3.255 | | 15.0 | | | | |
| c | tt | 3.281 | 1.854 | | 78.4 | | | | |
| c | sf_cold | 3.569 | 2.105 | | 73.6 | | | | |
| d | tt | 2.678 | 1.590 | | 62.2 | 1.09 | -17.3 / -23.5 | +0.094 | 1.272, 0.872, 1.415, 2.291, 0.268 |
| d | sf_cold | 3.075 | 1.728 | | 57.1 | 1.10 | -14.8 / -19.7 | +0.183 | 1.187, 0.817, 1.325, 2.301, 0.239 |
| e | tt | 3.980 | 2.118 | M11 DS | 52.4 | 0.95 | -38.4 / -33.9 | +0.124 | 1.226, 0.671, 1.631, 2.362, 0.447 |
| e | sf_cold | 4.182 | 2.180 | M12 DS | 50.5 | 1.00 | -32.3 / -28.7 | +0.206 | 1.155, 0.643, 1.549, 2.370, 0.427 |
| f | tt | 4.274 | 2.175 | M12 DS | 57.1 | 0.97 | -44.1 / -40.0 | +0.125 | 1.227, 0.684, 1.827, 2.382, 0.594 |
| f | sf_cold | 4.557 | 2.262 | M11 DS | 55.5 | 1.00 | -39.0 / -35.3 | +0.207 | 1.156, 0.658, 1.765, 2.388, 0.592 |
| g | tt | 3.938 | 2.188 | M12 DS | 49.7 | 0.91 | -46.0 / -36.0 | +0.115 | 1.200, 0.566, 1.700, 2.391, 0.529 |
| g | sf_cold | 4.113 | 2.186 | M11 DS | 48.6 | 0.95 | -40.0 / -30.8 | +0.196 | 1.136, 0.545, 1.609, 2.397, 0.496 |

The device that sets the stress was not recorded for b, c and d, whose runs
predate the line in `run.tcl` that reads it.

- Doubling R_Y and R_S alone (b) doubles the Y swing, Y falls to where M13
  cannot carry the output current, and the driver stops switching.
- Halving the tail alone (c) leaves X' too high to turn M12 off, so both
  outputs conduct. The supply rises to 78 mA.
- With both (d) the stress holds at tt and sf_cold (1.59 V, 1.73 V) and the
  lead of Y shrinks to 15-24 ps, but X' stays at 0.87 V, M12 carries 12 mA in
  its off state, and Z is 0.27 V (M11 at its VDSAT) at +0.25 V.
- A smaller M9/M10 with the replica ratios made equal (e, f, g) pulls X' down
  to 0.55-0.68 V, the off current drops and the swing rises to 4.0-4.6 Vppd,
  more than the plan's 4.0 Vppd. The stress then moves to M11/M12 from drain
  to source (Z to VSS) at 2.12-2.26 V.

The waveform of f at tt (55.0-55.3 ns, rising OUTP) shows why. Y' rises
ahead of OUTP and then overshoots its DC level of 2.38 V to 2.89 V, and Z'
follows it to 2.17 V. OUTP couples into Y' through the gate-drain
capacitance of M14 (252 um wide), and without CY nothing at Y' absorbs that
charge. The overshoot decays over about 200 ps. With R_Y doubled (e) Y' still
reaches 2.82 V. So a higher Y impedance does not slow Y's edge much (the Y
10-90% time went from 41 to 44 ps between the baseline and e at tt), while it
does raise the kick from OUT.

## Grid around the replica fix

The grid starts from e (tail mirror M4 6.0 um with M5, M6 30 fingers, about
5.4 mA of tail at tt) and varies three things:

- `m5`, `m7`: M9, M10 with 5 or 7 fingers of 2 um, MDR 1.0 or 0.715 um, so
  the M10 to M10R ratio equals the MD to MDR ratio (10 and 14).
- `k1.0`, `k1.5`, `k2.0`: R_Y and R_S 1.0, 1.5 or 2.0 times the baseline
  value (RY segments 14.26, 22.05, 29.8 um, four in parallel).
- `n`, `l`: R_S at that scale (n) or 0.85 of it (l), which lowers Y's
  unloaded level from 2.45 V to about 2.35 V.
- `oNN`: M11 to M14 with NN fingers of 7 um instead of 36.
- `cn`: CN and CNB 11 x 11 um instead of 8.5 x 8.5 um.

Runs: `tclsh studies/no_cy/run.tcl VARIANT CORE CORNER...` on the working
tree of this branch after commit 1e71994. The columns after the supply are
the device and pair that set the stress, the X rise/fall ratio (10-90%), the
lead of Y over OUTN at the 50% point (OUTN falling / rising, ps), the tail
VDS - VDSAT, Z and VDSAT11 at +0.25 V DC, and whether the DC transfer folds
back within +-0.5 V.

| variant | corner | swing (Vppd) | stress (V) | supply (mA) | set by | X rise/fall | Y minus OUTN (ps) | tail margin (V) | Z (V) | VDSAT11 (V) | folds |
|---|---|---|---|---|---|---|---|---|---|---|---|
| m5k1.0n | tt | 4.4329 | 2.1545 | 62.429 | M11 DS | 0.99 | -48.5 / -44.7 | +0.126 | 0.726 | 0.231 | no |
| m5k1.0n | sf_cold | failed: input at the pins 2% off | |  |  | 1.00 | -43.9 / -40.0 | +0.209 | 0.724 | 0.173 | no |
| m5k1.0n | ff_cold | 4.7337 | 2.2637 | 72.492 | M12 DS | 0.96 | -40.1 / -38.4 | +0.174 | 0.712 | 0.142 | no |
| m5k1.0l | tt | 4.3807 | 2.0183 | 62.269 | M11 DS | 0.99 | -49.1 / -45.6 | +0.126 | 0.677 | 0.231 | no |
| m5k1.0l | sf_cold | failed: input at the pins 2% off | |  |  | 1.01 | -44.9 / -41.4 | +0.208 | 0.688 | 0.172 | no |
| m5k1.0l | ff_cold | failed: input at the pins 2% off | |  |  | 0.98 | -40.8 / -39.0 | +0.173 | 0.693 | 0.142 | no |
| m5k1.5n | tt | 4.2735 | 2.1754 | 57.123 | M12 DS | 0.97 | -44.1 / -40.0 | +0.125 | 0.594 | 0.231 | no |
| m5k1.5n | sf_cold | 4.5569 | 2.2624 | 55.489 | M11 DS | 1.00 | -39.0 / -35.3 | +0.207 | 0.592 | 0.173 | no |
| m5k1.5n | ff_cold | 4.6054 | 2.2574 | 66.961 | M11 DS | 0.96 | -37.0 / -34.0 | +0.172 | 0.641 | 0.142 | no |
| m5k1.5l | tt | 4.1827 | 2.0529 | 56.381 | M12 DS | 0.97 | -45.3 / -40.7 | +0.125 | 0.538 | 0.231 | no |
| m5k1.5l | sf_cold | 4.4552 | 2.1382 | 54.742 | M11 DS | 1.00 | -40.3 / -36.3 | +0.207 | 0.537 | 0.172 | yes |
| m5k1.5l | ff_cold | 4.5026 | 2.1297 | 66.178 | M11 DS | 0.96 | -37.7 / -34.7 | +0.172 | 0.595 | 0.142 | yes |
| m5k2.0n | tt | 3.9799 | 2.1175 | 52.404 | M12 DS | 0.95 | -38.4 / -33.9 | +0.124 | 0.447 | 0.231 | yes |
| m5k2.0n | sf_cold | 4.1815 | 2.1793 | 50.449 | M12 DS | 1.00 | -32.3 / -28.7 | +0.206 | 0.427 | 0.173 | yes |
| m5k2.0n | ff_cold | 4.3474 | 2.2152 | 62.004 | M11 DS | 0.95 | -32.7 / -29.4 | +0.171 | 0.523 | 0.142 | yes |
| m5k2.0l | tt | 3.8555 | 2.0456 | 51.303 | M14 DS | 0.95 | -39.9 / -34.9 | +0.124 | 0.399 | 0.231 | yes |
| m5k2.0l | sf_cold | 4.0458 | 2.0852 | 49.37 | M13 DS | 0.99 | -34.1 / -29.8 | +0.206 | 0.379 | 0.172 | yes |
| m5k2.0l | ff_cold | 4.2375 | 2.0959 | 61.007 | M11 DS | 0.94 | -33.8 / -30.1 | +0.170 | 0.478 | 0.142 | yes |
| m7k1.0n | tt | 3.8544 | 2.0085 | 72.493 | M12 DS | 1.03 | -40.8 / -38.9 | +0.135 | 0.604 | 0.240 | no |
| m7k1.0n | sf_cold | 4.1908 | 2.2569 | 68.744 | M11 DS | 1.05 | -36.5 / -34.5 | +0.218 | 0.615 | 0.177 | no |
| m7k1.0n | ff_cold | 4.1366 | 2.1245 | 83.439 | M12 DS | 1.01 | -34.5 / -35.3 | +0.188 | 0.590 | 0.146 | no |
| m7k1.0l | tt | 3.8582 | 1.8796 | 71.892 | M12 DS | 1.03 | -41.7 / -40.5 | +0.135 | 0.569 | 0.239 | no |
| m7k1.0l | sf_cold | 4.2309 | 2.0935 | 68.282 | M11 DS | 1.05 | -37.8 / -36.2 | +0.217 | 0.592 | 0.177 | no |
| m7k1.0l | ff_cold | 4.1704 | 1.9901 | 82.918 | M12 DS | 1.01 | -35.4 / -36.4 | +0.187 | 0.579 | 0.146 | no |
| m7k1.5n | tt | 3.8161 | 1.9456 | 65.895 | M12 DS | 1.03 | -35.3 / -35.1 | +0.134 | 0.472 | 0.240 | no |
| m7k1.5n | sf_cold | 4.2233 | 2.1391 | 62.164 | M11 DS | 1.05 | -30.9 / -31.1 | +0.217 | 0.488 | 0.177 | no |
| m7k1.5n | ff_cold | 4.1561 | 2.0861 | 76.509 | M11 DS | 1.00 | -30.7 / -31.4 | +0.186 | 0.519 | 0.146 | no |
| m7k1.5l | tt | 3.751 | 1.8287 | 64.501 | M12 DS | 1.02 | -36.4 / -36.1 | +0.134 | 0.425 | 0.239 | no |
| m7k1.5l | sf_cold | 4.1647 | 2.0185 | 60.86 | M12 DS | 1.04 | -32.3 / -32.4 | +0.216 | 0.440 | 0.177 | no |
| m7k1.5l | ff_cold | 4.1186 | 1.9765 | 75.018 | M12 DS | 1.00 | -31.4 / -32.6 | +0.186 | 0.479 | 0.146 | no |
| m7k2.0n | tt | 3.4237 | 1.8073 | 59.012 | M12 DS | 1.03 | -27.4 / -29.2 | +0.133 | 0.325 | 0.240 | yes |
| m7k2.0n | sf_cold | 3.8039 | 1.9636 | 55.367 | M11 DS | 1.06 | -23.2 / -25.0 | +0.216 | 0.319 | 0.177 | no |
| m7k2.0n | ff_cold | 4.0149 | 1.988 | 69.708 | M12 DS | 1.00 | -25.2 / -27.2 | +0.185 | 0.390 | 0.146 | no |
| m7k2.0l | tt | 3.2811 | 1.8013 | 56.984 | M13 DS | 1.03 | -28.0 / -30.4 | +0.133 | 0.290 | 0.239 | yes |
| m7k2.0l | sf_cold | 3.6636 | 1.8568 | 53.554 | M11 DS | 1.06 | -24.2 / -26.3 | +0.215 | 0.281 | 0.177 | yes |
| m7k2.0l | ff_cold | 3.9506 | 1.8845 | 67.979 | M12 DS | 1.00 | -26.0 / -28.0 | +0.184 | 0.352 | 0.146 | no |
| m7k2.0l | ss_hot | 2.6396 | 1.8109 | 48.892 | M14 DS | 1.06 | -27.0 / -33.5 | +0.081 | 0.277 | 0.322 | yes |
| m7k2.0l | fs_hot | 2.8478 | 1.7141 | 61.923 | M14 DS | 0.99 | -32.2 / -35.8 | +0.030 | 0.336 | 0.318 | yes |
| m7k2.0lo30 | tt | 2.8086 | 1.8705 | 50.466 | M14 DS | 1.04 | -23.7 / -26.3 | +0.133 | 0.306 | 0.239 | yes |
| m7k2.0lo30 | sf_cold | 3.1358 | 1.889 | 47.594 | M14 DS | 1.06 | -20.3 / -22.5 | +0.215 | 0.299 | 0.177 | yes |
| m7k2.0lo30 | ff_cold | 3.3313 | 1.8107 | 60.124 | M11 DS | 1.01 | -21.7 / -24.1 | +0.184 | 0.384 | 0.146 | no |
| m7k2.0lo32 | tt | 2.9724 | 1.8447 | 52.698 | M14 DS | 1.03 | -25.3 / -27.7 | +0.133 | 0.301 | 0.239 | yes |
| m7k2.0lo32 | sf_cold | 3.3184 | 1.874 | 49.652 | M13 DS | 1.06 | -21.8 / -23.9 | +0.215 | 0.293 | 0.177 | yes |
| m7k2.0lo32 | ff_cold | 3.539 | 1.8323 | 62.816 | M11 DS | 1.01 | -23.1 / -25.4 | +0.184 | 0.373 | 0.146 | no |
| m7k2.0lo32 | ss_hot | 2.3903 | 1.8747 | 45.118 | M14 DS | 1.08 | -24.0 / -30.4 | +0.081 | 0.283 | 0.322 | yes |
| m7k2.0lo32 | fs_hot | 2.5758 | 1.7772 | 57.051 | M13 DS | 1.01 | -29.2 / -32.7 | +0.030 | 0.346 | 0.318 | yes |
| m7k1.5lo30 | tt | 3.1258 | 1.7786 | 56.744 | M13 DS | 1.03 | -31.8 / -32.2 | +0.134 | 0.451 | 0.239 | no |
| m7k1.5lo30 | sf_cold | 3.4404 | 1.9258 | 53.629 | M12 DS | 1.05 | -28.1 / -29.1 | +0.216 | 0.468 | 0.177 | no |
| m7k1.5lo30 | ff_cold | 3.4752 | 1.8865 | 66.206 | M12 DS | 1.01 | -27.2 / -29.1 | +0.186 | 0.522 | 0.146 | no |
| m7k1.5lo28 | tt | 2.9129 | 1.8107 | 54.048 | M14 DS | 1.03 | -30.2 / -30.8 | +0.134 | 0.459 | 0.239 | no |
| m7k1.5lo28 | sf_cold | 3.1972 | 1.8919 | 51.096 | M12 DS | 1.06 | -26.6 / -27.8 | +0.216 | 0.477 | 0.177 | no |
| m7k1.5lo28 | ff_cold | 3.2633 | 1.8536 | 63.121 | M12 DS | 1.02 | -25.7 / -27.7 | +0.186 | 0.535 | 0.146 | no |
| m7k1.5lo28 | ss_hot | 2.6104 | 1.844 | 47.741 | M13 DS | 1.04 | -33.8 / -35.3 | +0.082 | 0.418 | 0.322 | no |
| m7k1.5lo28 | fs_hot | 2.5342 | 1.7534 | 57.642 | M14 DS | 1.02 | -33.8 / -34.8 | +0.030 | 0.477 | 0.318 | no |
| m7k1.5lo28cn | tt | 2.9651 | 1.8666 | 53.64 | M12 DS | 1.05 | -29.6 / -30.1 | +0.134 | 0.459 | 0.239 | no |
| m7k1.5lo28cn | sf_cold | 3.3199 | 1.9996 | 50.688 | M11 DS | 1.07 | -25.8 / -27.1 | +0.216 | 0.477 | 0.177 | no |

Three runs failed in the bench's own input check (the input at the pins was
0.510-0.513 Vppd, more than 2% above the set 0.5 Vppd). Those variants carry
the largest output swing and the widest M9/M10, and were not pursued. Two
runs of m7k2.0lo30 at ss_hot and fs_hot were lost because two copies of
`run.tcl` for the same variant shared a folder. `m7k1.5lo28` at fs_hot was run
under a second name with the same file for the same reason.

What the grid shows:

- Every variant that switches fully holds the X rise/fall ratio between 0.91
  and 1.10, and Y leads OUTN by 20 to 49 ps on both edges. None of the
  levers tried here (R_Y up to 2x, M9/M10 size, Y level, output device size)
  removes the lead. At 1.5x and 2x R_Y (f and e) Y' overshoots its DC level
  by 0.45-0.5 V on the rising OUTP edge. The baseline's overshoot was not
  measured, so the grid does not show how the kick scales with R_Y.
- The stress follows the output swing. Variants above 4.0 Vppd miss the
  stress row at 2.0-2.26 V in M11/M12 drain to source (the Z overshoot
  above), and those near 3.0-3.3 Vppd hold it at 1.78-1.89 V.
- Cutting the swing by Y (a larger R_Y, m7k2.0l) holds stress but puts Z at
  0.28-0.29 V, only 0.06 V over VDSAT11 at tt. Cutting it by the output
  current (fewer fingers in M11 to M14) holds stress and keeps Z 0.2 V or
  more above VDSAT11, so that is the lever we kept.
- The larger CN (m7k1.5lo28cn) speeds X by 20% but raises the stress at
  sf_cold from 1.89 to 2.00 V.

## Candidates on the extraction

Two candidates were taken to the layout: copy the variant to
`sizes/csc_driver.tcl`, `make netlists`, `make layout`, then
`signoff sim signoff/csc_driver.toml BENCH --corner C --out build/x/...`
without `--schematic`. Candidate 1 is m7k2.0lo32, candidate 2 is
m7k1.5lo28, which is the committed sizing.

| candidate | bench | corner | figure |
|---|---|---|---|
| 1 | prbs | sf_cold | swing 2.930 Vppd, stress 1.763 V, supply 46.75 mA, density 200.7 uA/um |
| 1 | prbs | ff_cold | swing 3.127 Vppd, stress 1.681 V, supply 58.08 mA, density 273.4 uA/um |
| 1 | ac | ss_hot | gain 16.43 dB, bandwidth 2.089 GHz (missed) |
| 2 | prbs | sf_cold | swing 2.947 Vppd, stress 1.726 V, supply 47.95 mA, density 237.6 uA/um |
| 2 | prbs | ff_cold | failed: ngspice stopped with "Timestep too small" at 0.273 ns, node xdut.vss__label2xt714 |
| 2 | ac | ss_hot | gain 15.58 dB, bandwidth 2.283 GHz (missed) |
| 2 | ac | fs_hot | gain 15.10 dB, bandwidth 2.461 GHz (missed) |

The extraction lowers the stress (1.87 to 1.76 V for candidate 1 at
sf_cold, 1.89 to 1.73 V for candidate 2), because the wiring slows the
output edges. It lowers the bandwidth far more. On the schematic at ss_hot the
bandwidth is 4.15 GHz for the baseline without CY, 3.81 GHz for candidate 1
and 4.11 GHz for candidate 2, and the extraction keeps 55% of it. The first
cut with CY kept 2.60 GHz on the extraction. So the bandwidth row fails
without CY in both candidates, by 0.22 GHz at ss_hot for the better one.

We think CY helped the bandwidth because Y moves Z, and M11 (L = 0.15 um)
passes a share of Z's motion to the output through its output conductance.
A slow Y lets that share fall off at high frequency, which lifts the
response near the corner. This is inferred from the runs, not tested.

The ff_cold failure of candidate 2 is a convergence failure on the
extracted netlist, not a figure. It was not retried with other options.

## Committed sizing

`sizes/csc_driver.tcl` holds candidate 2 (m7k1.5lo28). Changes from the
first cut:

| device | first cut | now |
|---|---|---|
| CY, CYB | 14 x 14 um MIM | removed |
| M4 | 2.0 um | 6.0 um |
| M5, M6 | 20 fingers of 5 um | 30 fingers of 5 um |
| M9, M10 | 10 fingers of 2 um | 7 fingers of 2 um |
| MDR | 0.8 um | 0.715 um (MD/MDR = M10/M10R = 14) |
| M11 to M14 | 36 fingers of 7 um | 28 fingers of 7 um |
| RY, RYB | 4 x 14.26 um (220 ohm) | 4 x 22.05 um (330 ohm) |
| RS, RSB | 2 x 21.1 um (630 ohm) | 2 x 27.12 um (about 800 ohm) |

No device was added. The resistor values are from the 324 ohm per square
and 73 ohm of contacts in the note Driver sizing, first cut.

### Schematic figures at five corners

| corner | swing (Vppd) | stress (V) | set by | supply (mA) | tail margin (V) | Z - VDSAT11 at +0.25 V (V) |
|---|---|---|---|---|---|---|
| tt | 2.913 | 1.811 | M14 DS | 54.05 | +0.134 | 0.22 |
| sf_cold | 3.197 | 1.892 | M12 DS | 51.10 | +0.216 | 0.30 |
| ff_cold | 3.263 | 1.854 | M12 DS | 63.12 | +0.186 | 0.39 |
| ss_hot | 2.610 | 1.844 | M13 DS | 47.74 | +0.082 | 0.096 |
| fs_hot | 2.534 | 1.753 | M14 DS | 57.64 | +0.030 | 0.16 |

The tail margin misses the 0.1 V bound at ss_hot and fs_hot, and the Z
floor misses it by 4 mV at ss_hot (Z 0.418 V against VDSAT11 0.322 V). The
DC transfer is monotonic within +-0.5 V at all five corners.

### Operating point for the sizer

Schematic, tt, DC differential input at common mode 1.2 V, 100 ohm loads to
VDD, `dc.tcl` on the tt header of the m7k1.5lo28 run.

| input (V) | X | X' | Y | Y' | Z | Z' | OUTN | OUTP | tail | ibias | supply (mA) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| +0.25 | 1.265 | 0.819 | 1.657 | 2.235 | 0.459 | 1.422 | 1.539 | 2.986 | 0.356 | 2.131 | 54.43 |
| -0.25 | 0.819 | 1.265 | 2.235 | 1.657 | 1.422 | 0.459 | 2.986 | 1.539 | 0.356 | 2.131 | 54.43 |

At +0.25 V, M11 carries 35.2 mA (VDSAT 0.239 V, VDS 0.436 V) and M12 6.3 mA.
The tail (M5) has VDS 0.354 V against VDSAT 0.220 V, a margin of 0.134 V.

| condition at tt, +0.25 V | supply (mA) | tail margin (V) | Z (V) |
|---|---|---|---|
| common mode 1.1 V | 55.73 | +0.055 | 0.473 |
| common mode 1.3 V | 53.68 | +0.214 | 0.453 |
| ibias 40 uA | 51.87 | +0.132 | 0.496 |
| ibias 60 uA | 56.95 | +0.136 | 0.423 |

The supply now moves 2 mA over the common-mode range, against 15.6 mA in the
first cut, because the tail is saturated down to 1.1 V. At 1.1 V the margin
is 0.055 V, under the bound.

## Findings for the sizer

- The stress without CY is not set by an X rise/fall asymmetry. The ratio is
  0.91-1.10 in every run that switches, with no trend against the stress. A
  bound on it would not hold the stress row.
- Y leads OUT by 20-49 ps because Y follows X' within one fast node, while
  OUT has the 50 ohm, 0.8 pF output pole. The lead hurts only on the falling
  output edge (M13/M14 drain to source), and a lag would hurt only on the
  rising one. A larger R_Y does not remove it, because Y's edge follows M9's
  current edge rather than its own RC. Without CY the OUT edge also kicks Y
  through Cgd13, and the overshoot of Z that follows stresses M11/M12.
- What held the stress row on the schematic at five corners and on the
  extraction at sf_cold was a smaller output swing (about 2.5-3.3 Vppd on
  the schematic, 2.95 Vppd extracted at sf_cold) with the Y swing kept near
  0.58 V at tt. So the sizer can bound the swing rather than the X ratio.
- The bandwidth row does not hold without CY in either candidate on the
  extraction (2.09 and 2.28 GHz at ss_hot). This is the open problem.

## Not run

- The extraction at tt_cold, tt_hot, ss_cold, ff_hot, sf_hot and fs_cold, and
  the prbs bench on the extraction at tt, ss_hot and fs_hot.
- The powerup bench, for any variant.
- The prbs bench with ibias 20% off or with the common mode moved, which
  needs an edit of the bench parameters. Only the DC points above cover
  those cases.
- Any variant with a larger tail device or input pair to restore the tail
  margin at ss_hot and fs_hot, or with a lower X impedance to win back the
  bandwidth.
- The CY-free baseline on the extraction.
