# Driver without CY

The first cut holds its stress row with a 400 fF MIM capacitor from Y and Y'
to VSS (CY, CYB). Together with R_Y parallel R_S that is an RC network on
the cascode gates, which the specification excludes. We tried to hold every
row without it. Stress can be held, but no sizing so far holds gain and
bandwidth together after extraction. The first cut therefore stays in place,
with CY, and the row liastack:cy_rc_network stays open.

## Why Y needs help

Without CY the X edges are symmetric: on the first cut at tt the rising and
falling 10-90% times are 61.9 ps and 63.5 ps (schematic prbs, 50 ps input
edges). The stress comes from Y leading OUT. Y follows X' through M9 with a
10-90% time of about 41 ps, while OUT sits behind the output pole (50 ohm
against about 0.8 pF) with about 88 ps. On a falling OUTN edge Y and Z fall
while OUTN is still high, and M13 sees 2.07 V at tt and 2.34 V at sf_cold on
the schematic. The output edge also kicks Y through the gate-drain
capacitance of M13 and M14 (0.45 V to 0.5 V of overshoot). CY slowed Y to
OUT's pace, and it also lifted the bandwidth, because a slow Y keeps Z still
at high frequency and the current into Z's capacitance stays with the
output.

The extraction lowers the stress against the schematic by up to 0.28 V (the
wiring capacitance slows Y too), so every candidate below holds the stress
row after extraction. The bandwidth is the problem: the extraction keeps only
52% to 56% of the schematic's bandwidth. On sizing e at ss_hot, removing all
extracted wiring capacitance lifts the bandwidth from 2.258 GHz to 3.47 GHz,
and removing it on X alone to 2.75 GHz, on Z to 2.68 GHz, on OUT to
2.66 GHz. Shorting all wiring resistance gives 2.54 GHz and 0.7 dB more gain.

## Attempts

Every figure is the ac or prbs bench of `signoff sim` on the extraction, at
the corner named.

| attempt | record | what changed | bandwidth, gain (ss_hot) | other rows |
|---|---|---|---|---|
| 1 | studies/no_cy | hand variants: M11 to M14 from 36 to 28 fingers, R_Y 330 ohm, R_S 800 ohm, replica ratios equal | 2.283 GHz, 15.58 dB | stress 1.726 V at sf_cold, fs_hot 2.461 GHz |
| 2 | studies/no_cy_sizer | sizer variants: longer M9/M10, a lower Y impedance, denser output stage; best e (R_Y floor 3 mA, tail margin loosened to 0.04 V) | 2.258 GHz, 13.99 dB | stress 1.733 V at sf_cold, pull-up 569 uA/um at ff_cold |
| 3 | studies/no_cy_degeneration | source degeneration of 20 ohm with 4.9 pF across it | 2.525 GHz, 13.39 dB | fs_hot 13.10 dB, stress 1.703 V at sf_cold |
| 4 | studies/no_cy_layout | layout: pull-ups beside M13 and M14, X tracks held to their current, CN beside X; sizing e | 2.505 GHz, 13.92 dB | fs_hot 2.684 GHz, 13.83 dB |
| 4b | studies/no_cy_layout | attempt 4 plus two contact columns on the sources of M7, M8, M11 and M12, a wider VSS track and p-well taps every 0.4 um; sizing e | 2.528 GHz, 14.24 dB | bandwidth holds at all eleven corners, gain misses at sf_hot (13.73 dB), pull-up 574.5 uA/um at ff_cold, tail 0.014 V above VDSAT at fs_hot, prbs at ss_hot took 1,770 s and at fs_hot passed signoff's 30-minute limit |
| 5 | studies/no_cy_design | sizer on the product specification with the allowance recalibrated on the layout of attempt 4; closest D (steering 0.95, R_Y floor 3 mA, delay-ratio bound 2.5), which the sizer still refuses on gain at ff_hot and bandwidth | 2.226 GHz, 15.53 dB | fs_hot 2.395 GHz, ff_hot 2.412 GHz |

Attempts 1, 2 and 4 keep the tail only 0.04 V above VDSAT at ss_hot and
fs_hot, below the 0.1 V that the sizer holds; the designs that keep 0.1 V
(attempt 5) give up bandwidth. Each dB of gain given up for peaking bought
about 0.06 GHz at ss_hot. On
the layout of attempt 4 the gain was limited by resistance between each
finger's source pin and its strip (185 ohm per diffusion contact in the
kit's Magic deck), not by the tail or VSS wiring; attempt 4b doubles those
contacts. The layout of attempt 4b is kept as a patch
(studies/no_cy_layout/layout.patch), not as the product layout. On the first
cut it held every met row at all eleven corners in a CI run of commit
6a1a245 (gain 17.15 dB at fs_hot, bandwidth 2.575 GHz at ss_hot, stress
1.793 V at sf_cold, supply 69.10 mA at fs_hot, powerup_body_forward worse at
0.604 V), but the y_node_fixed fault then ran more than 20 CPU-minutes per
corner instead of about 3, and that CI run passed its 55-minute budget, so
it was stopped.

The tiles draw 5 um and 7 um fingers as two halves of 2.5 um and 3.5 um, so
the extracted devices fall in other model bins than the schematic's and the
sizer's tables. With whole fingers sizing e reads 15.52 dB and 2.287 GHz at
ss_hot on the extraction, against 14.24 dB and 2.528 GHz with halves.

## What is left

- Tables, sizer and tiles that agree on the finger width that is drawn.
- A design that keeps the tail 0.1 V above VDSAT at ss_hot and fs_hot with
  more of the tail steered; sizing e keeps only 0.04 V.
- Recalibrating the sizer's wiring allowance on the better layout, so that
  its bandwidth bound follows the layout that will be drawn.
