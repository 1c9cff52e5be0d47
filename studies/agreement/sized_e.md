<!-- Written by tclsh sizer/csc_driver.tcl from spec_e.tcl; do not edit. -->
# Driver sizing

The sizer follows the method of "A 40-Gb/s Modulator Driver Using Cascade Swing Compensation in 90 nm CMOS", Section II-B. The swing and the load give the output current range. The levels of Z at both ends of the swing keep M11 above its saturation floor and M13 within the stress limit with margin, and Y follows from M13's gate voltage at both currents. M10 carries the diode's current at rest, so the gate bias is a scaled replica of the X-node path, and its current swing with R_Y and R_S gives the Y swing. R_X carries the pair's half current at rest, and the tail follows from the share of it that the pair steers at the specified input. Widths come from the gm/ID tables at the widths that are drawn, and every corner is then solved in DC from the same tables.

The sizer tries steering fractions from the highest down and keeps the first design that holds every bound at every corner. This one steers 0.8 of the tail at 0.5 Vppd in.

## Specification

| quantity | value |
|---|---|
| swing_vppd | 3.0 |
| load_ohm | 100 |
| pullup_ohm | 100 |
| load_pf | 0.2 |
| source_ohm | 50 |
| vdd | 3.3 |
| vcore | 1.8 |
| input_cm | 1.2 |
| input_pp | 0.5 |
| input_range | 0.4 |
| stress_v | 1.95 |
| ibias_ua | 50 |
| ibias_tolerance | 0.2 |
| cm_tolerance | 0.1 |
| corners | signoff/csc_driver.limits.toml |
| supply_ma | 80 |
| reserve_ma | 3 |
| gain_db | 12 |
| bandwidth_ghz | 1.8 |
| pullup_ua_um | 650 |
| tail_margin_v | 0.04 |

## Method

| choice | value |
|---|---|
| design_corner | tt |
| output_min_ma | 1.0 |
| output_gmid | 7 |
| mirror_ratio | 18 |
| cascode_gmid | 5 |
| z_top_margin | 0.15 |
| z_floor_margin | 0.1 |
| y_floor_margin | 0.0 |
| cascode_length | 0.15 |
| tail_margin | 0.04 |
| tail_gmid | 8 |
| resistor_ua_um | 400 |
| ry_floor_ma | 3.0 |
| steering_low | 0.5 |
| steering_high | 0.8 |
| delay_ratio_max | 3.0 |
| capacitor_side | 8.5 |
| wiring_ff | x 315 y 240 z 495 out 370 |
| wiring_fingers | 36 |
| output_source_ohm | 1.5 |
| reserve_ff | x 20 y 0 z 0 out 30 |
| fixed_gate_capacitors | 24 |
| fixed_gate_divider_ua | 200 |

## Devices

| device | kind | W per finger (um) | L (um) | fingers | drain gate source body |
|---|---|---|---|---|---|
| M4 | nfet | 5 | 0.5 | 1 | nt nt vss vss |
| M5 | nfet | 5 | 0.5 | 118 | tail nt vss vss |
| M6 | nfet | 5 | 0.5 | 118 | tail nt vss vss |
| M7 | nfet | 5 | 0.15 | 14 | x inn tail vss |
| M8 | nfet | 5 | 0.15 | 14 | xb inp tail vss |
| M9 | nfet_iso | 2 | 0.15 | 20 | y ibias xb xb |
| M10 | nfet_iso | 2 | 0.15 | 20 | yb ibias x x |
| M11 | nfet | 7 | 0.15 | 37 | z x vss vss |
| M12 | nfet | 7 | 0.15 | 37 | zb xb vss vss |
| M13 | nfet_iso | 7 | 0.15 | 37 | outn y z z |
| M14 | nfet_iso | 7 | 0.15 | 37 | outp yb zb zb |
| M10R | nfet_iso | 2 | 0.15 | 10 | ibias ibias xr xr |
| MDR | nfet | 7 | 0.15 | 1 | xr xr vss vss |
| MD | nfet | 7 | 0.15 | 2 | x x vss vss |
| MDB | nfet | 7 | 0.15 | 2 | xb xb vss vss |

| resistor | from, to | W (um) | L per segment (um) | segments | ohm at tt |
|---|---|---|---|---|---|
| RX | vdd, x | 5.73 | 24.60 | 2 in parallel | 733 |
| RXB | vdd, xb | 5.73 | 24.60 | 2 in parallel | 733 |
| RY | vdd, y | 5.73 | 17.98 | 3 in parallel | 364 |
| RYB | vdd, yb | 5.73 | 17.98 | 3 in parallel | 364 |
| RS | y, vss | 5.73 | 24.68 | 2 in parallel | 735 |
| RSB | yb, vss | 5.73 | 24.68 | 2 in parallel | 735 |
| RT | vdd, nt | 0.69 | 37.65 | 5 in series | 91290 |
| RB | vdd, ibias | 1.41 | 23.68 | 1 in series | 5732 |
| RPN | vdd, outn | 5.73 | 11.07 | 7 in parallel | 100 |
| RPP | vdd, outp | 5.73 | 11.07 | 7 in parallel | 100 |

| capacitor | top, bottom | W x L (um) | fF at tt |
|---|---|---|---|
| CN | x, outp | 8.5 x 8.5 | 150 |
| CNB | xb, outn | 8.5 x 8.5 | 150 |

## Design levels at tt

| level | value |
|---|---|
| out_high | 3.25 |
| out_low | 2.1332 |
| z_high | 1.55 |
| z_low | 0.38483 |
| y_high | 2.1933 |
| y_low | 1.3428 |
| x_high | 1.0555 |
| x_low | 0.64779 |
| x_q | 0.89055 |
| i_min | 0.001 |
| i_max | 0.023337 |
| i_q | 0.012168 |
| mirror_ratio | 18.5 |
| steering | 0.8 |
| load_ohm | 50 |
| vb | 1.6955 |
| r_y | 363.82 |
| r_s | 735.34 |
| gm10_r_y | 1.8835 |
| vb_replica | 1.7015 |
| i_tail | 0.0065725 |
| r_x | 733.19 |
| r_t | 91278 |
| v_tail | 0.24752 |

## Predictions

DC from the tables at every corner. Gain and bandwidth come from the half circuit at rest with the wiring allowance of the method. The X time constants are the X capacitance over the X conductance at the level that each edge settles to.

| corner | swing (Vppd) | supply (mA) | gain (dB) | bandwidth (GHz) | X rise (ps) | X fall (ps) |
|---|---|---|---|---|---|---|
| tt | 3.016 | 54.81 | 14.89 | 2.575 | 201.6 | 112.2 |
| tt_cold | 3.428 | 64.53 | 15.66 | 2.951 | 172.8 | 93.0 |
| tt_hot | 2.648 | 47.01 | 14.27 | 2.252 | 236.0 | 134.8 |
| ss_cold | 3.334 | 62.08 | 15.42 | 2.758 | 190.8 | 102.8 |
| ss_hot | 2.757 | 45.34 | 14.73 | 2.183 | 255.4 | 146.2 |
| ff_cold | 3.274 | 66.66 | 14.85 | 3.309 | 145.8 | 75.8 |
| ff_hot | 2.160 | 48.06 | 12.13 | 2.385 | 206.6 | 119.2 |
| sf_cold | 3.401 | 53.77 | 16.23 | 2.867 | 190.4 | 105.8 |
| sf_hot | 2.574 | 58.78 | 13.37 | 2.425 | 197.2 | 110.2 |
| fs_cold | 3.375 | 51.22 | 16.69 | 2.804 | 200.6 | 113.2 |
| fs_hot | 2.621 | 56.49 | 13.79 | 2.341 | 213.6 | 120.8 |

Node voltages with OUTN at the bottom (+0.25 V in) and at the top of its swing:

| corner | X | Y | Z | OUTN | I13 (mA) | X | Y | Z | OUTN | I13 (mA) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.1465 | 1.7041 | 0.5891 | 1.5295 | 35.416 | 0.7720 | 2.2056 | 1.4400 | 3.0372 | 5.256 |
| tt_cold | 1.1878 | 1.7226 | 0.5579 | 1.3600 | 42.726 | 0.8027 | 2.2067 | 1.4133 | 3.0739 | 4.980 |
| tt_hot | 1.0900 | 1.6901 | 0.6357 | 1.6807 | 29.676 | 0.7261 | 2.2006 | 1.4766 | 3.0047 | 5.412 |
| ss_cold | 1.2422 | 1.7323 | 0.5220 | 1.4366 | 41.081 | 0.8337 | 2.2069 | 1.3844 | 3.1037 | 4.328 |
| ss_hot | 1.1396 | 1.6892 | 0.5882 | 1.6978 | 29.389 | 0.7495 | 2.2030 | 1.4585 | 3.0763 | 4.103 |
| ff_cold | 1.0894 | 1.7453 | 0.6602 | 1.3522 | 42.854 | 0.7643 | 2.2054 | 1.4448 | 2.9890 | 6.843 |
| ff_hot | 1.0229 | 1.7417 | 0.7517 | 1.7720 | 27.978 | 0.7229 | 2.1920 | 1.4643 | 2.8521 | 8.202 |
| sf_cold | 1.1001 | 1.6340 | 0.5570 | 1.3799 | 36.542 | 0.7492 | 2.2062 | 1.4624 | 3.0804 | 4.180 |
| sf_hot | 1.0998 | 1.7479 | 0.6748 | 1.6347 | 35.116 | 0.7310 | 2.2002 | 1.4685 | 2.9218 | 7.976 |
| fs_cold | 1.1735 | 1.6720 | 0.5314 | 1.4457 | 35.290 | 0.8102 | 2.2069 | 1.4072 | 3.1333 | 3.172 |
| fs_hot | 1.1848 | 1.7886 | 0.6405 | 1.6679 | 34.417 | 0.7951 | 2.2038 | 1.4153 | 2.9784 | 6.782 |

## Bounds

The worst case of each bound over the corners, the two ends of the swing, the input range and ibias and the common mode off nominal.

| bound | where | worst | limit | corner | state |
|---|---|---|---|---|---|
| stress | DS of M14 at the end of the input range | 1.766 | at most 1.8499999999999999 | ss_cold | held |
| tail_margin | VDS - VDSAT of M5 at the rest | 0.04808 | at least 0.04 | fs_hot | held |
| y_floor | Z above VDSAT11 at the end of the input range, 0.4 V | 0.1066 | at least 0.1 | ss_hot | held |
| output_saturation | VDS - VDSAT of M13 at the largest output current | 0.5589 | at least 0.0 | ff_cold | held |
| monotonic | DC transfer monotonic to +-0.4 V | 1 | at least 1 | tt | held |
| supply | supply current at ibias x1.20, common mode -0.10 V | 68.78 | at most 77 | ff_cold | held |
| resistor_density | current per um of RPN | 582.8 | at most 650 | ff_cold | held |
| gain | gain at 100 MHz | 12.13 | at least 12 | ff_hot | held |
| bandwidth | upper -3 dB frequency | 2.183 | at least 1.8 | ss_hot | held |
| delay_ratio | slower over faster X time constant | 1.923 | at most 3.0 | ff_cold | held |
| swing | swing at the specified input | 2.16 | at least 2.0 | ff_hot | held |

## Fixed-gate level

The highest fixed gate that keeps M13 saturated at the bottom of the swing is Y = OUT_min + VGS13(I_max) - VDSAT13. It is lowest at sf_cold, 2.2971 V, and the y_node_fixed fault takes that level.

| corner | OUT_min (V) | I_max (mA) | VGS13 (V) | VDSAT13 (V) | level (V) |
|---|---|---|---|---|---|
| tt | 1.5295 | 35.416 | 1.1149 | 0.2061 | 2.4383 |
| tt_cold | 1.3600 | 42.726 | 1.1646 | 0.1676 | 2.3570 |
| tt_hot | 1.6807 | 29.676 | 1.0544 | 0.2454 | 2.4897 |
| ss_cold | 1.4366 | 41.081 | 1.2104 | 0.1900 | 2.4570 |
| ss_hot | 1.6978 | 29.389 | 1.1010 | 0.2657 | 2.5330 |
| ff_cold | 1.3522 | 42.854 | 1.0852 | 0.1331 | 2.3042 |
| ff_hot | 1.7720 | 27.978 | 0.9900 | 0.2305 | 2.5315 |
| sf_cold | 1.3799 | 36.542 | 1.0770 | 0.1598 | 2.2971 |
| sf_hot | 1.6347 | 35.116 | 1.0731 | 0.2613 | 2.4466 |
| fs_cold | 1.4457 | 35.290 | 1.1406 | 0.1562 | 2.4301 |
| fs_hot | 1.6679 | 34.417 | 1.1481 | 0.2636 | 2.5524 |

## Attempts

Steering fractions tried before this design, with the bounds that refused them.

| steering | refused |
|---|---|
| 0.80 | none |
