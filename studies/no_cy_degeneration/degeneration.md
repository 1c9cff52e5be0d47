# Input-stage degeneration without CY

We split the driver's tail node in two to put a degeneration resistor and a
MIM capacitor between the sources of M7 and M8, so that the zero of the
degeneration can win back the bandwidth lost with CY and CYB. Every variant
starts from the best sizing of the study Driver without the Y capacitors
(`variants/base.tcl`, its candidate 2, no CY).

## Circuit change

| device | connection | size |
|---|---|---|
| M5 | drain `tail` (sources of M7) | unchanged |
| M6 | drain `tailb` (sources of M8) | unchanged |
| RDEG | `tail` to `tailb` | res_high_po, 5.73 um wide, segments in parallel |
| CDEG | top `tail`, bottom `tailb` | square MIM |
| CDEGB | top `tailb`, bottom `tail` | square MIM, the same as CDEG |

The two capacitors face opposite ways so that the bottom-plate parasitic
loads both tail nodes equally. The RDEG values below are nominal, from
324 ohm per square and 73 ohm of contacts (the note Driver sizing, first
cut). The capacitances are estimates at 2 fF/um2 and were not extracted
separately.

| name | RDEG | R (ohm) | CDEG + CDEGB | C (pF) | zero (GHz) |
|---|---|---|---|---|---|
| r10 | 14 x 1.0 um | 9.3 | | | |
| r15 | 10 x 1.5 um | 15.8 | | | |
| r20 | 8 x 1.5 um | 19.7 | | | |
| r30 | 6 x 1.9 um | 30.1 | | | |
| c1 | | | 2 x 15.8 x 15.8 um | 1.0 | 8.0 at r20 |
| c2 | | | 2 x 22.4 x 22.4 um | 2.0 | 4.0 at r20 |
| c3 | | | 2 x 27.4 x 27.4 um | 3.0 | 2.7 at r20 |
| c30 | | | 2 x 30 x 30 um | 3.6 | 2.2 at r20 |
| c35 | | | 2 x 35 x 35 um | 4.9 | 1.6 at r20 |

A variant name joins these with the other changes: `w36` and `w48` for M7
and M8 with 36 or 48 fingers (24 in the base), `t8` for M4 8.0 um with M5
and M6 40 fingers (the same tail current, larger devices), `t5` and `t4` for
M4 5.0 or 4.3 um (20% and 40% more tail current), `md1` for MD, MDB one
finger with MDR 0.36 um. `c0` has no capacitor.

## Method

`variants.sh` writes every variant with `derive.tcl` and `degenerate.sh`.
The runs use two scripts on core 1, one ngspice run at a time:

- `screen.tcl VARIANT 1 BENCH:CORNER...` writes the netlist into
  `build/d/VARIANT` and runs `signoff sim signoff/csc_driver.toml BENCH
  --schematic --corner C` there. For ac it also reruns a copy of the deck to
  read the largest gain over the 100 MHz gain (the peak). `dc` and `dc0` run
  `dc.tcl` (operating point at +0.25 V or 0 V differential, common mode
  1.2 V, 100 ohm loads to VDD).
- `extract.tcl VARIANT 1 BENCH:CORNER...` copies the variant to
  `sizes/csc_driver.tcl`, runs `make netlists layout`, then `signoff sim
  signoff/csc_driver.toml BENCH --corner C --out build/x/VARIANT/...`
  without `--schematic`.
- `nodes.tcl RUN_FOLDER 1` reruns an ac deck with the X, Y, Z and output
  differences relative to 100 MHz.

The node figures were read by a working copy of `nodes.tcl` with the same
measures, before its argument checks were added. All runs are on the working tree of branch explore3 after commit 5e1180c,
with the scripts of this folder as committed with this note.

## Gain budget found first

The base already misses the gain row at ff_hot on the schematic (13.76 dB).
On the extraction ff_hot reads 15.33 dB, so the extraction raises the gain
there by 1.6 dB, while it lowers it by 1.6 dB at ss_hot and by about 1 dB
at fs_hot. The extracted gain of the base is 15.58 dB (ss_hot), 15.33 dB
(ff_hot) and 15.10 dB (fs_hot, from the earlier study), which leaves 1.1 dB
for degeneration, not the 2 to 3 dB that a useful zero needs.

Schematic ac of the base at the other corners:

| corner | gain (dB) | bandwidth (GHz) | peak (dB at GHz) |
|---|---|---|---|
| tt | 17.82 | 4.875 | +1.05 at 2.63 |
| tt_cold | 18.92 | 5.599 | +0.88 at 2.89 |
| tt_hot | 16.37 | 4.224 | +1.10 at 2.29 |
| ss_cold | 18.97 | 5.376 | +0.96 at 2.89 |
| ss_hot | 17.18 | 4.110 | +1.46 at 2.29 |
| ff_cold | 18.07 | 5.757 | +0.46 at 2.63 |
| ff_hot | 13.76 | 4.213 | +0.31 at 1.82 |
| sf_cold | 19.24 | 5.370 | +2.39 at 3.17 |
| sf_hot | 16.48 | 4.559 | +0.37 at 2.09 |
| fs_cold | 18.96 | 5.211 | +2.10 at 3.03 |
| fs_hot | 16.07 | 4.376 | +0.29 at 1.91 |

## Where the extracted bandwidth goes

`nodes.tcl` on the base at ss_hot:

| view | X gain (dB) | X -3 dB (GHz) | X at 2.5 GHz (dB) | output at 2.5 GHz (dB) |
|---|---|---|---|---|
| schematic | 7.17 | 5.05 | +2.63 | +1.40 |
| extraction | 6.50 | 2.77 | -2.01 | -4.07 |

On the extraction the X pole halves and the stage from X to the output
adds another 2.1 dB of loss at 2.5 GHz. The degeneration can only act on
the first part, and its boost can never exceed the low-frequency gain it
costs.

With r20c35w36 on the extraction at ss_hot the input at the pins is 0.68 dB
down at 2.5 GHz, and the tail difference falls from -13.2 dB at 100 MHz to
-18.2 dB at 2.5 GHz, so CDEG does bypass RDEG there. X peaks at +1.33 dB at
1.2 GHz and is -1.56 dB at 2.5 GHz.

## Results

### Schematic, ac

Gain (dB) / bandwidth (GHz), and the peak (dB at GHz) at ss_hot.

| variant | ss_hot | peak at ss_hot | fs_hot | ff_hot |
|---|---|---|---|---|
| base | 17.18 / 4.110 | +1.46 at 2.29 | 16.07 / 4.376 | 13.76 / 4.213 |
| r20c0 | 15.01 / 4.125 | +1.57 at 2.29 | 14.24 / 4.388 | 11.87 / 4.189 |
| r20c1 | 15.02 / 4.266 | +1.80 at 2.40 | 14.24 / 4.471 | 11.87 / 4.358 |
| r20c2 | 15.02 / 4.448 | +2.24 at 2.40 | 14.24 / 4.639 | 11.87 / 4.610 |
| r20c3 | 15.02 / 4.541 | +2.62 at 2.40 | 14.24 / 4.775 | 11.87 / 4.738 |
| r20c30 | 15.02 / 4.571 | +2.80 at 2.40 | 14.24 / 4.831 | 11.87 / 4.781 |
| r10c2 | 16.10 / 4.184 | +1.62 at 2.29 | 15.16 / 4.420 | 12.82 / 4.277 |
| r10c3 | 16.10 / 4.233 | +1.72 at 2.40 | 15.16 / 4.459 | 12.82 / 4.345 |
| r30c1 | 14.08 / 4.481 | +2.23 at 2.40 | 13.44 / 4.630 | 11.02 / 4.629 |
| r30c2 | 14.08 / 4.734 | +3.10 at 2.52 | 13.44 / 4.948 | 11.02 / 4.976 |
| r20c3w36 | 15.87 / 4.333 | +2.27 at 2.29 | 15.17 / 4.470 | 12.70 / 4.481 |
| r20c3w48 | 16.32 / 4.107 | +1.90 at 2.09 | 15.66 / 4.149 | 13.17 / 4.205 |
| r20c3t8 | 15.05 / 4.545 | +2.63 at 2.40 | 14.31 / 4.786 | 11.91 / 4.744 |
| r20c3t8w36 | 15.90 / 4.336 | +2.28 at 2.29 | 15.22 / 4.478 | 12.74 / 4.486 |
| r20c30w36 | 15.87 / 4.369 | +2.46 at 2.29 | 15.17 / 4.534 | |
| r20c35w36 | 15.87 / 4.413 | +2.76 at 2.19 | 15.17 / 4.624 | |
| r20c30t5 | 15.47 / 4.574 | +2.76 at 2.40 | 14.62 / 4.851 | 12.20 / 4.801 |
| r15c30t5 | 15.87 / 4.453 | +2.34 at 2.40 | 14.96 / 4.708 | 12.56 / 4.647 |
| r15c30t4 | 16.13 / 4.418 | +2.21 at 2.40 | 15.17 / 4.695 | 12.74 / 4.618 |

r20c3md1 did not run: MDR at 0.36 um is below the least width of the
model's bins, and ngspice found no model for it.

About 20 ohm costs 2.2 dB at every corner, so gm7 is near 29 mS. The
capacitor leaves the gain alone and moves the schematic bandwidth up by
up to 0.45 GHz at ss_hot, with peaking up to 2.8 dB. Tail devices 33% larger
at the same current (t8) change nothing. Wider input devices give back
0.85 dB (36 fingers) or 1.3 dB (48) and cost schematic bandwidth. With 48
fingers the input at the pins reads 0.511 Vppd, and the prbs bench stops in
its own 2% input check.

### Schematic, prbs

| variant | corner | swing (Vppd) | stress (V) | set by | supply (mA) | pull-up density (uA/um) |
|---|---|---|---|---|---|---|
| base | sf_cold | 3.197 | 1.892 | M12 DS | 51.10 | 255.6 |
| base | tt | 2.913 | 1.811 | M14 DS | 54.05 | 274.6 |
| r20c30 | sf_cold | 2.876 | 1.879 | M11 DS | 51.16 | 254.8 |
| r20c30 | tt | 2.587 | 1.760 | | 54.32 | 272.2 |
| r20c30 | ff_cold | 2.826 | 1.806 | | 63.71 | 335.3 |
| r20c3w36 | sf_cold | 3.050 | 1.875 | M11 DS | 50.97 | 254.1 |
| r20c3t8 | sf_cold | 2.844 | 1.870 | M12 DS | 51.61 | 254.7 |
| r20c3t8w36 | sf_cold | 3.031 | 1.874 | M12 DS | 51.42 | 254.4 |
| r20c30t5 | sf_cold | 2.962 | 2.044 | M14 DS | 44.35 | 246.9 |
| r15c30t5 | sf_cold | 3.022 | 2.053 | M14 DS | 44.43 | 247.2 |
| r15c30t4 | sf_cold | 2.733 | 2.271 | M14 DS | 39.56 | 255.2 |

The device that sets the stress was not recorded for the r20c30 runs at tt
and ff_cold. The degeneration does not raise the stress on the schematic,
although the ac response peaks, and the swing drops by about 0.3 Vppd. More
tail current (t5, t4) pulls X down, cuts the supply by 7 to 12 mA and
breaks the stress row at M14.

### Extraction, ac

| variant | ss_hot | ff_hot | fs_hot |
|---|---|---|---|
| base | 15.58 / 2.283 | 15.33 / 2.491 | 15.10 / 2.461 (earlier study) |
| r10c3 | 14.30 / 2.318 | 14.02 / 2.541 | 13.89 / 2.480 |
| r15c30 | 13.72 / 2.430 | 13.42 / 2.680 | 13.39 / 2.583 |
| r20c2 | 13.38 / 2.421 | 13.07 / 2.673 | 13.10 / 2.562 |
| r20c30 | 13.39 / 2.495 | 13.07 / 2.759 | 13.10 / 2.648 |
| r20c35 | 13.39 / 2.525 | | 13.10 / 2.694 |
| r20c30w36 | 14.40 / 2.313 | 13.89 / 2.563 | 14.20 / 2.434 |
| r20c35w36 | 14.40 / 2.336 | 13.90 / 2.589 | 14.20 / 2.465 |

r20c35 is the first sizing without CY that meets the bandwidth row at
ss_hot on the extraction (2.525 GHz), but it misses the gain row by 0.6 dB
at ss_hot and 0.9 dB at fs_hot. The extraction keeps about 0.06 GHz of
bandwidth at ss_hot for each dB of low-frequency gain given up. The wider
input pair brings the gain back and takes the bandwidth with it, because it
loads X and the input.

Magic built every layout with the new devices without a change in
`layout/`. The annealing places RDEG, CDEG and CDEGB as free tiles.

### Operating point of r20c30

Schematic, common mode 1.2 V, from `screen.tcl r20c30 1 dc:tt dc0:ss_hot
dc:ss_hot`.

| corner | input (V) | tail, tailb (V) | M5 VDS - VDSAT (V) | M6 VDS - VDSAT (V) | Z (V) | supply (mA) |
|---|---|---|---|---|---|---|
| tt | +0.25 | 0.323, 0.365 | +0.101 | +0.143 | 0.520 | 54.65 |
| ss_hot | 0 | 0.327, 0.327 | +0.048 | +0.048 | 0.875 | 50.40 |
| ss_hot | +0.25 | 0.328, 0.369 | +0.050 | +0.090 | 0.468 | 49.01 |

The tail misses the 0.1 V margin at ss_hot by 0.05 V, as in the base, whose
margin at balance is the same +0.048 V. The split tail does not change it.

### Extraction, prbs of r20c35

`signoff sim signoff/csc_driver.toml prbs --corner C --out
build/x/r20c35/prbs_C`, after `extract.tcl r20c35` had built its layout.

| corner | swing (Vppd) | stress (V) | set by | supply (mA) | pull-up density (uA/um) | body forward (V) |
|---|---|---|---|---|---|---|
| sf_cold | 2.643 | 1.703 | M12 (x209) DB | 48.62 | 236.8 | 0.014 |
| ff_cold | 2.523 | 1.646 | M12 (x209) DB | 59.37 | 314.8 | 0.010 |

Both runs hold every prbs row. The ff_cold run took about 9 minutes against
about 4 at sf_cold. The swing is 0.3 Vppd below the base's extracted 2.947
Vppd at sf_cold.

## Findings

- The degeneration zero works on the extraction, and with R near 20 ohm
  and C near 5 pF it brings the ss_hot bandwidth from 2.283 to 2.525 GHz.
- It costs 2.2 dB of low-frequency gain at every corner, and the base has
  only 1.1 dB of extracted gain margin (fs_hot). No candidate here meets
  gain and bandwidth together.
- The gain has to come from somewhere that does not load X. More width in
  M7 and M8 loads X, and more tail current breaks the stress row. Neither
  is usable as tried.
- The extraction halves the X pole, so the X wiring (or the M11 and M12
  gate area) is the first thing to cut. A smaller M11 at higher overdrive
  would raise that pole and leave room for a smaller degeneration.

## Not run

- Any variant with a smaller M11 and M12, a different RX, or CN changed
  together with the degeneration.
- The extraction at tt, tt_cold, tt_hot, ss_cold, ff_cold, sf_cold, sf_hot
  and fs_cold for ac, and ff_hot for r20c35.
- prbs on the extraction at tt, ss_hot and fs_hot, and for any variant but
  r20c35. The powerup bench, for any variant.
- DRC and LVS of the layouts with RDEG, CDEG and CDEGB. Magic wrote the GDS
  and the extraction ran, but no `signoff run` was made, so the short
  1.0 and 1.5 um resistor segments are not checked against the kit's rules.
- The schematic ac at ff_hot for r20c35, r20c30w36 and r20c35w36.
