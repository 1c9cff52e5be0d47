# Layout parasitics at X, Z and the outputs

We tried to win back the bandwidth that sizing e (studies/no_cy_sizer/e_sizes.tcl, no CY) loses after RC extraction by changing the layout only. Each attempt copied the sizing to sizes/csc_driver.tcl and ran

    tclsh studies/no_cy_layout/run.tcl NAME 2 3

which runs `make netlists layout`, `signoff run signoff/csc_driver.toml --only drc,lvs,pex`, `tclsh studies/no_cy_layout/parasitics.tcl` on the extracted netlist, and `signoff sim signoff/csc_driver.toml ac --corner C --out build/ly/NAME/ac_C` at ss_hot and fs_hot. The sizing and netlist copies were not kept in the commits (one commit took them by mistake and the next one put the committed files back).

## Results

Net C is the wiring capacitance of the extracted netlist summed over every `Cw` element that touches the net, in fF. Resistors are the `Rw` lines. Every attempt passed DRC and LVS.

| run | layout (commit) | x | xb | z | zb | outp | outn | resistors | ss_hot gain, bandwidth | fs_hot gain, bandwidth |
|---|---|---|---|---|---|---|---|---|---|---|
| base | 2f09f63 | 174 | 170 | 273 | 279 | 391 | 280 | 25,480 | 13.986 dB, 2.258 GHz | 13.887 dB, 2.434 GHz |
| a_pullups | a10347c | 174 | 170 | 273 | 279 | 154 | 189 | 24,669 | 14.026 dB, 2.463 GHz | 13.953 dB, 2.648 GHz |
| b_columns | a10347c and the columns of b521469 | 173 | 170 | 273 | 267 | 154 | 188 | 24,381 | 13.997 dB, 2.461 GHz | 13.926 dB, 2.649 GHz |
| c_signal | b521469 | 155 | 154 | 263 | 258 | 147 | 180 | 24,565 | 13.941 dB, 2.489 GHz | 13.852 dB, 2.670 GHz |
| d_cn_swap | a761b50 | 144 | 142 | 263 | 258 | 184 | 207 | 24,673 | 13.923 dB, 2.505 GHz | 13.827 dB, 2.684 GHz |
| e_centred | a761b50, middle tiles centred (dropped) | 149 | 146 | 263 | 258 | 184 | 207 | 25,392 | 13.907 dB, 2.490 GHz | 13.810 dB, 2.670 GHz |

The first cut (the committed sizing, with CY) on layout a761b50 gives 17.551 dB and 2.555 GHz at ss_hot and 16.720 dB and 2.600 GHz at fs_hot, with 15,879 resistors. Against today's 17.69 dB and 2.595 GHz at ss_hot it loses 0.14 dB and 0.04 GHz. We did not find the cause. Our guess is the tail, because M5 and M6 no longer share a row with M7 and M8, but this was not tested.

## What each change did

- a_pullups fixes a floorplan bug. The floorplan named the pull-ups RPN.1, RPN.2, RPP.2 and RPP.1, but an array of 7 segments is not cut into tiles (array_most is 7), so sizing e's RPN and RPP were not in the floorplan at all. The annealing put them two rows above M13 and M14, and both outputs crossed the whole layout, outp on a longer path than outn. The floorplan now takes a part name to stand for an array that was left whole. M5 and M6 (118 fingers each in sizing e) were also taken out of the pull-up row and are now placed by the annealing. This change cut outp from 391 to 154 fF and outn from 280 to 189 fF, raised the ss_hot bandwidth by 0.205 GHz and halved the area (214,840 to 104,690 um2).
- b_columns puts the first and last tiles of each floorplan row in a left and a right column on the x of their devices, so M11, M13 and RPN stand over each other, and so do M12, M14 and RPP. Only zb changed (279 to 267 fF), and the bandwidth did not move. The Z and Z' tracks were never the large part of the Z capacitance.
- c_signal applies the signal-net current ceiling (signal_most, 5 mA) to a net's tracks as well as to its pins. Before, the X track summed the pin currents to about 20 mA and was split into two met4 tracks about 5 um wide. This cut x from 173 to 155 fF and gave +0.028 GHz.
- d_cn_swap moves CN (X to OUTP) next to M13 on the X side and CNB next to M14. The crossing wire now lands on the outputs, where it costs less than it did on X because the output resistance is about 50 ohm and X sees several hundred ohm. x fell to 144 fF and outp and outn rose by 37 and 27 fF, for a net +0.016 GHz. This is the best layout, at 2.505 GHz at ss_hot.
- e_centred packed the middle tiles of each floorplan row together to keep M7 and M8 side by side. It was worse (2.490 GHz, 13.907 dB), so it was dropped.

## Where the rest of the capacitance is

We extracted single tiles of sizing e in Magic (capacitance only, each pin strap labelled). Inside the tiles:

| tile | couplings (fF) |
|---|---|
| M11 | z-vss 54.8, x-vss 17.4, z-x 6.6 |
| M13 | outn-z 56.8, z-vdd 45.6, z-y 16.1, outn-y 6.6 |
| M10 | x-vdd 14.6, x-yb 9.4, x-ibias 4.4 |
| M7 | tail-x 14.4, inn-x 1.9 |
| CN | outp-x 7.4, x-substrate 2.7 |
| MD, RX | x-vss 4.6 each |

About 88 fF of the X wiring capacitance is inside the tiles, which leaves about 56 fF in the routing on d_cn_swap. The z-vdd term in M13 (and x-vdd in M10) is the isolated p-well over the deep n-well. Magic's sky130A deck gives pwell over dnwell 120 aF/um2 (`defaultoverlap pwell well dnwell dwell 120`), and M13's p-well is about 380 um2. The outn-z and z-vss terms come mostly from the met1 drain and source strips of the fingers, which run side by side at 0.22 um. Shrinking the p-well (idea 4) can only trim its margin (pwell_gap, 0.5 um all round, about 6 fF at M13), so we did not try it.

## Resistance

On d_cn_swap at ss_hot we set the wiring resistors of some nets to 1 mohm in the extracted netlist and reran ngspice (`tclsh studies/no_cy_layout/short.tcl RUN OUT CORE NET...`):

| nets shorted | resistors | gain | bandwidth |
|---|---|---|---|
| none | 0 | 13.923 dB | 2.505 GHz |
| tail | 1,565 | 14.286 dB | 2.503 GHz |
| vss | 13,815 | 14.192 dB | 2.605 GHz |
| vdd | 88 | 13.957 dB | 2.510 GHz |
| inp, inn | 128 | 13.919 dB | 2.525 GHz |

The gain row is now held by the resistance of the tail (0.36 dB) and of vss (0.27 dB), not by capacitance. Each layout change moved the gain by less than 0.06 dB. More than half of the resistors are in vss, mostly from the tap cuts.

## Open

- Gain is still 13.92 dB at ss_hot and 13.83 dB at fs_hot, below the 14 dB row. The next things to try are a shorter, wider tail between the M7 and M8 source straps and the source straps of M11 and M12.
- The first cut loses 0.04 GHz and 0.14 dB on this layout, as described above.
- Only ss_hot and fs_hot were run. No other corner and no prbs run was made.
