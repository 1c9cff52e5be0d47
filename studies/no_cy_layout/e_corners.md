# Sizing e at every corner on the extraction

Sizing e (studies/no_cy_layout/e_sizes.tcl) was copied to sizes/csc_driver.tcl on commit 6a1a245, whose layout was that of the y_well04 attempt (now studies/no_cy_layout/layout.patch, not the product layout), and the benches were run on the RC extraction. The copy and the rebuilt cells/ netlist were not committed. Every run used one core:

    cp studies/no_cy_layout/e_sizes.tcl sizes/csc_driver.tcl
    taskset -c 2,3,4,5 make netlists layout
    taskset -c CORE signoff sim signoff/csc_driver.toml BENCH --corner C --out build/e/BENCH_C

Sizing e misses three rows on this layout. The gain at sf_hot is 13.726 dB (0.274 dB short), the pull-up current density at ff_cold is 574.5 uA/um (74.5 uA/um over), and the forward body bias of the powerup bench is 0.456 V at fs_cold (0.156 V over). The last is already on the pending list for the first cut. Of the six prbs corners asked for, only ff_cold and ss_hot gave figures.

## Gain and bandwidth

The ac bench was run at all 11 corners.

| corner | gain (dB) | bandwidth (GHz) | sizer's gain (dB) | sizer's bandwidth (GHz) |
|---|---|---|---|---|
| tt | 15.079 | 2.901 | 16.004 | 2.743 |
| tt_cold | 15.538 | 3.154 | 17.007 | 3.165 |
| tt_hot | 14.677 | 2.642 | 15.199 | 2.383 |
| ss_cold | 15.710 | 3.120 | 16.631 | 2.938 |
| ss_hot | 14.244 | 2.528 | 15.624 | 2.306 |
| ff_cold | 15.198 | 3.174 | 16.450 | 3.598 |
| ff_hot | 14.857 | 2.726 | 13.095 | 2.525 |
| sf_cold | 16.167 | 3.091 | 17.533 | 3.108 |
| sf_hot | **13.726** | 2.853 | 14.373 | 2.551 |
| fs_cold | 16.538 | 2.955 | 17.947 | 3.019 |
| fs_hot | 14.166 | 2.722 | 14.755 | 2.453 |

The sizer's columns are the predictions written in e_sizes.tcl. The figures at ss_hot and fs_hot repeat those of the y_well04 attempt exactly. The least gain is at sf_hot (slow nfets, low resistors, 125 C) and the next at fs_hot with 0.166 dB to spare. The sizer expected the least gain at ff_hot, which reads 14.857 dB here. The least bandwidth is at ss_hot with 0.028 GHz to spare.

## Rows of the prbs run

| corner | swing (Vppd) | vpair_max (V) | set by | idd (mA) | jpoly_max (uA/um) | vbody_fwd_max (V) |
|---|---|---|---|---|---|---|
| ff_cold | 3.093 | 1.708 | x717, M12 finger, ZB to body | 65.90 | **574.5** | 0.010 |
| ss_hot | 2.590 | 1.742 | x205, M14 finger, OUTP to its body (ZB) | 43.65 | 322.8 | 0.016 |

| row | limit | worst value | corner | margin |
|---|---|---|---|---|
| swing | at least 2.0 Vppd | 2.590 | ss_hot | 0.590 |
| stress | at most 1.95 V | 1.742 | ss_hot | 0.208 |
| supply | at most 70 mA, 67 mA with the loop's reserve | 65.90 | ff_cold | 1.10 to 67 mA |
| pull-up density | at most 500 uA/um | 574.5 | ff_cold | missed by 74.5 |
| body forward bias | at most 0.3 V | 0.016 | ss_hot | 0.284 |

The density is set by x320, one 11.07 um segment of RPP. The sizer had already predicted 582.8 uA/um at ff_cold for this bound, and e_sizes.tcl says in its first line that not all bounds were held. These worst values are taken over ff_cold and ss_hot only.

## Rows of the powerup run

The powerup bench was run at all 11 corners (about one minute each, since it shorts the wiring resistors).

| corner | vpair_max (V) | vbody_fwd_max (V) |
|---|---|---|
| tt | 1.575 | 0.381 |
| tt_cold | 1.600 | 0.427 |
| tt_hot | 1.547 | 0.305 |
| ss_cold | 1.647 | 0.446 |
| ss_hot | 1.596 | 0.332 |
| ff_cold | 1.545 | 0.403 |
| ff_hot | 1.477 | 0.270 |
| sf_cold | 1.573 | 0.420 |
| sf_hot | 1.546 | 0.261 |
| fs_cold | **1.653** | **0.456** |
| fs_hot | 1.566 | 0.313 |

The stress row (at most 1.95 V) holds with 0.297 V to spare at fs_cold. The body row (at most 0.3 V) holds only at ff_hot and sf_hot. At every corner the forward bias is set in the case powerdown_vdd_first by x7, a finger of M12 whose drain (ZB) falls below the substrate while VDD ramps down in 10 ns. The pending entry for the first cut gives 0.49 V at fs_cold in the same case, so sizing e is 0.04 V better there but does not close the row.

## Tail margin

VDS - VDSAT of the tail fingers (M5, M6) was read from a DC operating point at the input common mode with no differential input. The deck is the ac deck of the run at that corner with the `.ac` analysis and its measurements replaced by `.op`, printing `vds`, `vdsat` and `id` of every finger with a tail terminal (472 fingers of W = 2.5 um, L = 0.5 um). The same deck with cells/csc_driver.spice in place of the extraction gives the schematic. The decks were written by hand under build/e/op, run with `taskset -c 5 ngspice -b op_C.sp`, and are not committed.

| corner | extraction, least | extraction, most | schematic |
|---|---|---|---|
| ss_hot | 0.064 V | 0.065 V | 0.090 V |
| fs_hot | 0.014 V | 0.016 V | 0.046 V |

The sizer predicts 0.048 V as the least over all corners, at fs_hot, against its own limit of 0.04 V, and gives no value for ss_hot. The schematic agrees with it. On the extraction the finger VDS is 24 to 27 mV lower at ss_hot and 30 to 33 mV lower at fs_hot than on the schematic, while VDSAT stays within 1 mV, so at fs_hot the tail margin falls 0.026 V below the sizer's limit. The tail node itself is 18 mV lower at ss_hot (0.239 V against 0.257 V) and 22 mV lower at fs_hot (0.205 V against 0.228 V), and the rest is dropped in the tail and VSS wiring between that node and the fingers. The tail current on the extraction is 4.98 mA at ss_hot and 6.17 mA at fs_hot (5.15 mA and 6.49 mA on the schematic).

## Not run or not finished

- prbs at fs_hot stopped at the bench time-out of 30 minutes and gave no figures.
- prbs at sf_cold, tt, and tt_hot were stopped by hand to stay within the time given to this study, after 24, 17 and 18 minutes of ngspice CPU. An earlier prbs run at tt was also stopped after 19 minutes to free a core for the ac runs.
- The prbs run at ff_cold took 261 s of ngspice analysis CPU for 1,888 time points and the one at ss_hot 1,770 s for 2,947 points, each on its own core. Why ss_hot needs seven times the CPU of ff_cold was not looked into.
- The swing, stress, supply and body rows of prbs are therefore known at ff_cold and ss_hot only, and the supply figure has 1.1 mA left to the 67 mA that the offset loop's reserve allows. The sizer predicted 68.8 mA at ff_cold with ibias 20% high and the common mode 0.1 V low, which the prbs bench does not apply.
- The tail margin was read at ss_hot and fs_hot only.
