# Driver sizing, first cut

The driver core is hand-sized at tt from ngspice operating points and DC
sweeps of the schematic. The sizes live in `sizes/csc_driver.tcl`, from which
`sizer/netlist.tcl` writes `cells/csc_driver.spice` and the layout scripts
draw the cell. The Tcl sizer will replace this note.

## Circuit

Each side has an input device (M7, M8), the X-node loads, a common-gate CSC
device (M10 from X to Y', M9 from X' to Y), the output device (M11, M12) and
the output cascode (M13, M14) whose gate is Y (Y'). The outputs are pulled up
by 100 ohm of res_high_po in 14 parallel segments of 5.73 um. A positive
differential input (inp above inn) drives outp above outn.

We depart from the plan in five places, each for a reason found in simulation.

- The X node carries a diode-connected device (MD, MDB) that is a 1/25 replica
  of M11. M11 is then a current mirror of MD, so the output current tracks the
  current into X rather than the threshold of M11. The diode also clamps X
  when the input pair carries no current. With both inputs at 0 V the worst
  VGS of M13 falls from 2.3 V (plan) to about 1.9 V, below 1.95 V but without
  the 0.1 V margin of the Budgets section.
- R_X returns to VDD, not to vcore. With R_X to vcore an absent vcore pulled X
  and X' low, M9/M10 pulled Y and Y' low while M11/M12 were off, and M13 saw
  2.6 V from drain to source (operating point at tt with VDD 3.3 V, vcore 0 V,
  ibias 50 uA). With R_X to VDD the core draws nothing from vcore, so it is
  safe in every power sequence and no body junction is forward biased when
  vcore comes up first. vcore remains a pin for the offset loop.
- The M9/M10 gate bias is the `ibias` pin itself. The 50 uA reference and a
  res_high_po from VDD (RB) feed a replica of the X-node path (M10R, MDR), so
  the gate sits one M10 VGS above one MD VGS. The bias exists whenever VDD is
  up, with or without `ibias`.
- The tail (M5, M6, 10 mA) mirrors M4, which is fed from VDD through a
  res_high_po (RT). The tail then scales as 1/R like the currents in R_X and
  R_Y, and the current into X keeps its share at both resistor corners.
- The pair has no source degeneration. Degeneration cost 2 dB of gain at
  ff_hot, where the gain row is tight. The floor on the current in R_Y that the
  degeneration was to hold is held instead by RS, a res_high_po from Y to VSS
  that makes Y a divider of VDD (2.4 V with M9 off), independent of the
  resistor corner.

## Devices

| device | kind | W per finger (um) | L (um) | fingers | role |
|---|---|---|---|---|---|
| M4 | nfet | 2.0 | 0.5 | 1 | tail reference diode |
| M5, M6 | nfet | 5.0 | 0.5 | 20 | tail, 5 mA each |
| M7, M8 | nfet | 5.0 | 0.15 | 24 | input pair |
| M9, M10 | nfet, isolated | 2.0 | 0.15 | 10 | CSC common-gate |
| M11, M12 | nfet | 7.0 | 0.15 | 36 | output devices |
| M13, M14 | nfet, isolated | 7.0 | 0.15 | 36 | output cascodes |
| MD, MDB | nfet | 5.0 | 0.15 | 2 | X-node diodes, 1/25 of M11 |
| M10R | nfet, isolated | 1.0 | 0.15 | 1 | gate-bias replica of M10 |
| MDR | nfet | 0.8 | 0.15 | 1 | gate-bias replica of MD |

| resistor | from, to | W (um) | L per segment (um) | segments | value at tt |
|---|---|---|---|---|---|
| RX, RXB | vdd, X | 5.73 | 15.9 | 1 | 970 ohm |
| RY, RYB | vdd, Y | 5.73 | 2.6 | 1 | 220 ohm |
| RS, RSB | Y, vss | 5.73 | 9.1 | 1 | 590 ohm |
| RT | vdd, tail reference | 0.69 | 20 | 2 in series | 20 kohm |
| RB | vdd, ibias | 1.41 | 45 | 4 in series | 43 kohm |
| RPN, RPP | vdd, out | 5.73 | 23.4 | 14 in parallel | 100 ohm |

The res_high_po values follow from 324 ohm per square and 73 ohm for the two
end contacts of a 5.73 um segment, read off ngspice operating points of single
segments at tt.

## Levels at tt

From `studies/levels/levels.sp`, a DC sweep of the differential input at tt
with 100 ohm loads to VDD. The M11 side is shown. M11 reaches 38.9 mA at most,
so the 41 mA level of the plan is replaced by the largest current the sweep
reaches.

| M11 current | input (V) | X (V) | Y (V) | Z (V) | OUTN (V) |
|---|---|---|---|---|---|
| 1 mA | -0.260 | 0.648 | 2.271 | 1.623 | 3.250 |
| 21 mA | +0.030 | 0.991 | 1.900 | 0.934 | 2.251 |
| 38.9 mA | +0.312 | 1.239 | 1.461 | 0.316 | 1.359 |

The Z window of the Budgets section holds at tt. At OUT 3.25 V, Z is 1.62 V,
inside 1.3 V to 1.85 V, so M13 has 1.63 V from drain to source. At the bottom,
Z is 0.32 V, below 1.0 V. Y moves 0.81 V while OUT moves 1.89 V, which is the
CSC at work.

The largest swing is limited at the bottom, where Y falls far enough that M13
can no longer carry more than 38.9 mA. The first cut therefore gives about
3.6 Vppd at DC at tt, not the 4.0 Vppd target. Gain and bandwidth hold at
every corner on the schematic, and the supply current stays near the 70 mA
row at fs_hot, so we take this swing. The corner figures after extraction are
in the signoff report.

## Fixed-gate level

The fixed-gate rule holds Y at the highest level that keeps M13 saturated at
the bottom of the swing, Y = OUT_min + VGS13(41 mA) - VDSAT13. From
`studies/levels/fixed_gate.sp` at tt, VGS13 at 41 mA is 1.189 V and the BSIM
VDSAT is 0.223 V, so with OUT_min = 1.25 V the level is 2.216 V. The
y_node_fixed fault ties Y and Y' to a res_high_po divider of VDD at this level.
