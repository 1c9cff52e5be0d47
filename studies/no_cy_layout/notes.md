# Layout parasitics at X, Z and the outputs

We tried to win back the bandwidth that sizing e (studies/no_cy_layout/e_sizes.tcl, no CY) loses after RC extraction by changing the layout only. Each attempt copied the sizing to sizes/csc_driver.tcl and ran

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

## Where the tail and vss resistance is

short.tcl now takes `-wiring`, `-pins` or `-body` to short only the resistors of a net that touch no device pin, those that touch a drain or source pin, or those that touch a body pin. On d_cn_swap at ss_hot (rerun at 0503e20 as `base`, 13.923 dB and 2.505 GHz, 24,660 resistors):

| nets shorted | part | resistors | gain | bandwidth |
|---|---|---|---|---|
| tail | wiring | 222 | 13.928 dB | 2.503 GHz |
| tail | drain and source pins | 1,356 | 14.304 dB | 2.504 GHz |
| vss | wiring | 3,595 | 13.959 dB | 2.525 GHz |
| vss | drain and source pins | 2,975 | 14.192 dB | 2.580 GHz |
| vss | body pins | 7,245 | 13.872 dB | 2.553 GHz |
| inp, inn | wiring | 22 | 13.918 dB | 2.507 GHz |

So the tail and vss wiring that the plan of this round aimed at was worth only 0.005 dB and 0.036 dB. The gain is lost in the resistors between each finger's device pin and its strap. Magic's deck takes 185 ohm per ndiff contact cut, and the extraction gives a 2.5 um finger about 69 ohm from its source pin to the met1 strip (51 ohm at 3.5 um), about 170 ohm um in all. `studies/no_cy_layout/network.py` (numpy, a cross-check) solves the extracted network of one net. On `base` the tail resistance between the M7 and M8 source pins is 5.24 ohm, of which 4.79 ohm is in the pin resistors, and the vss resistance between the M11 and M12 source pins is 1.61 ohm, of which 1.31 ohm is in the pin resistors.

The layout therefore attacks the pin resistance:

- Source strips with two columns of contacts (da0e393). The source strips of M7, M8, M11 and M12 are 0.69 um wide instead of 0.33 um, with two columns of ndiff contacts and mcon and met1 over both. The drain strips keep 0.33 um. The pin resistance falls by about a third, not by half, because each finger mostly uses the column next to it.
- vss track under the bottom row twice as wide as its current needs (06f4f38). The return between the M11 and M12 sources passes the vss port label in the middle of that track, and the two resistors at the label were 0.12 and 0.04 ohm.
- p-well ring cuts of the isolated nfets at 0.4 um instead of 1.0 um (06f4f38 at 0.5 um, de083cd at 0.4 um). Shorting the body resistors of M13 and M14 gave +0.031 GHz on `base`, and the body of M13 and M14 (the Z node) is reached only through the ring cuts at 585 ohm each.

## Attempts of this round

Every run used `tclsh studies/no_cy_layout/run.tcl NAME 2 3` with sizing e (studies/no_cy_layout/e_sizes.tcl) copied to sizes/csc_driver.tcl. The layout code of a run is the commit named, or that commit with the change listed. Every run passed DRC and LVS except y_well034.

| run | layout | x | xb | z | zb | outp | outn | resistors | ss_hot gain, bandwidth | fs_hot gain, bandwidth |
|---|---|---|---|---|---|---|---|---|---|---|
| base | 0503e20 (layout of a761b50) | 144 | 142 | 263 | 258 | 184 | 207 | 24,660 | 13.923 dB, 2.505 GHz | 13.827 dB, 2.684 GHz |
| f_double | da0e393, two contact columns at M7, M8, M11, M12 | 159 | 153 | 280 | 270 | 187 | 209 | 26,685 | 14.216 dB, 2.485 GHz | 14.139 dB, 2.663 GHz |
| g_pair | da0e393, M7 and M8 only | 146 | 144 | 263 | 258 | 187 | 209 | 25,898 | 14.026 dB, 2.500 GHz | 13.938 dB, 2.678 GHz |
| h_output | da0e393, M11 and M12 only | 156 | 150 | 280 | 270 | 184 | 207 | 26,952 | 14.113 dB, 2.487 GHz | 14.028 dB, 2.666 GHz |
| i_li | da0e393, one mcon column and narrow met1 | 156 | 150 | 275 | 265 | 187 | 209 | 26,905 | 14.070 dB, 2.490 GHz | 13.984 dB, 2.671 GHz |
| k_whole | da0e393, no finger split (finger_most 7) | 131 | 128 | 222 | 220 | 167 | 177 | 15,509 | 15.515 dB, 2.287 GHz | 14.505 dB, 2.348 GHz |
| l_five | da0e393, 5 um fingers whole (finger_most 5) | 154 | 148 | 281 | 271 | 182 | 205 | 19,595 | 15.036 dB, 2.469 GHz | 14.388 dB, 2.675 GHz |
| n_five_pair | as l_five, two columns at M7 and M8 only | 141 | 139 | 263 | 258 | 182 | 205 | 19,426 | 14.820 dB, 2.449 GHz | 14.158 dB, 2.648 GHz |
| t_met5 | da0e393, met5 and via4 over vss tracks of 1.6 um and wider | 159 | 153 | 281 | 271 | 187 | 209 | 26,684 | 14.216 dB, 2.485 GHz | 14.139 dB, 2.663 GHz |
| u_wide0 | 06f4f38 with the p-well pitch at 1.0 um | 159 | 153 | 280 | 270 | 187 | 209 | 26,669 | 14.243 dB, 2.488 GHz | 14.165 dB, 2.666 GHz |
| w_well | 06f4f38 (p-well pitch 0.5 um) | 159 | 153 | 280 | 270 | 187 | 209 | 28,369 | 14.244 dB, 2.520 GHz | 14.166 dB, 2.710 GHz |
| y_well034 | de083cd with the p-well pitch at 0.34 um | | | | | | | | DRC failed | |
| y_well04 | de083cd (p-well pitch 0.4 um) | 159 | 153 | 280 | 270 | 187 | 209 | 27,719 | 14.244 dB, 2.528 GHz | 14.166 dB, 2.722 GHz |

y_well04 is the layout of this branch. It meets the gain and bandwidth rows at ss_hot and fs_hot on the extraction of sizing e, with 0.24 dB and 0.028 GHz to spare at ss_hot and 0.17 dB at fs_hot. A rerun of da0e393 (s_final) gave the figures of f_double with 26,694 resistors.

On the first cut (the committed sizing, `git show main:sizes/csc_driver.tcl`):

| run | layout | resistors | ss_hot gain, bandwidth | fs_hot gain, bandwidth |
|---|---|---|---|---|
| main | as reported for main | 15,577 | 17.69 dB, 2.595 GHz | 16.89 dB, 2.624 GHz |
| r_first_double | da0e393 | 16,520 | 17.858 dB, 2.560 GHz | 17.039 dB, 2.603 GHz |
| v_first_wide0 | as u_wide0 | 16,512 | 17.945 dB, 2.567 GHz | 17.146 dB, 2.611 GHz |
| x_first_well | 06f4f38 | 17,991 | 17.945 dB, 2.570 GHz | 17.146 dB, 2.614 GHz |
| z_first_well04 | de083cd | 17,324 | 17.945 dB, 2.575 GHz | 17.146 dB, 2.622 GHz |
| q_first_five | as l_five | 14,550 | 19.083 dB, 2.470 GHz | 17.803 dB, 2.510 GHz |

On de083cd the first cut gains 0.26 dB at both corners against main and still loses 0.020 GHz at ss_hot and 0.002 GHz at fs_hot. On r_first_double the tail wiring was worth 0.15 dB and the vss wiring 0.34 dB and 0.038 GHz (short.tcl `-wiring`), far more than on sizing e, and network.py gives 0.55 ohm of vss wiring between the M11 and M12 sources, most of it at the port label. The earlier guess that the tail explains the first cut's loss on layout2 was not confirmed for the bandwidth, since shorting the tail wiring left the bandwidth at 2.557 GHz.

## What each change did

- Two contact columns at all four devices raised the gain by 0.29 dB at both corners and cost 0.020 GHz at ss_hot. The longer M11 and M12 tiles add 12 fF at X and 17 fF at Z. The input pair alone (g_pair) gives 0.10 dB for no bandwidth, and the output devices alone (h_output) 0.19 dB for 0.018 GHz.
- i_li kept met1 and one mcon column narrow over the wider ndiff contacts, to spare the met1 under the drain strap. It gave back most of the gain (14.070 dB) and only 5 fF at Z, so it was dropped.
- t_met5 put met5 over every vss track of 1.6 um and wider, with via4 along it. The extraction did not change at the port label, and nothing else moved, so it was dropped.
- Widening the bottom vss track halved the two resistors at the label (to 0.06 and 0.02 ohm) and gave 0.027 dB and 0.003 GHz. It adds 8,790 um2 of area (108,480 to 117,270 um2).
- The p-well pitch of 0.5 um gave +0.032 GHz at ss_hot and +0.044 GHz at fs_hot for 1,700 more resistors. At 0.4 um it gave a further 0.008 GHz with 650 fewer resistors than at 0.5 um. At 0.34 um the ring fails DRC.

## Finger split and model bins

The tiles draw a 5 um finger as two of 2.5 um and a 7 um finger as two of 3.5 um (finger_most 4), so the extracted devices fall in other model bins than the schematic's W = 5 and W = 7, which the sizer's tables assume. With 5 um fingers left whole (l_five) the gain rises by 0.82 dB at ss_hot and 0.25 dB at fs_hot and the bandwidth falls by 0.016 GHz. With no split at all (k_whole) the gain is 15.52 dB at ss_hot, close to the schematic's 15.61 dB, but the bandwidth falls to 2.287 GHz. On the schematic sizing e gives 15.611 dB and 4.201 GHz at ss_hot and 14.724 dB and 4.349 GHz at fs_hot (`signoff sim signoff/csc_driver.toml ac --corner C --schematic`). The finger split was left as it was, because with 5 um fingers whole the first cut falls to 2.470 GHz at ss_hot. Whether the sizer or the tiles should change is left open.

## Open

- Sizing e meets the gain and bandwidth rows at ss_hot and fs_hot on the extraction of de083cd. The other corners, prbs and powerup are in the note Sizing e at every corner on the extraction, where the gain at sf_hot, the pull-up density at ff_cold and the powerup body row miss. The prbs time grows with the resistor count, which is 27,719 for sizing e (24,660 on layout2) and 17,324 for the first cut (15,577 on main).
- The first cut loses 0.020 GHz at ss_hot against main. The vss return between M11 and M12 is the largest part of its wiring resistance that we found.
- The extracted devices are in other model bins than the schematic's (see above).
- The note Driver benches, Extraction size gives figures for a p-well pitch of 1.0 um. They were not remeasured at 0.4 um.
