# Driver sizing, first cut

The driver core is hand-sized at tt from ngspice operating points and DC
sweeps of the schematic. The sizes live in `sizes/csc_driver.tcl`, from which
`sizer/netlist.tcl` writes `cells/csc_driver.spice` and the layout scripts
draw the cell. The sizer (note Driver sizer) is built, but this hand sizing
stays until a sizing without CY holds every row (note Driver without CY).

## Circuit

Each side has an input device (M7, M8), the X-node loads, a common-gate CSC
device (M10 from X to Y', M9 from X' to Y), the output device (M11, M12) and
the output cascode (M13, M14) whose gate is Y (Y'). The outputs are pulled up
by 100 ohm of res_high_po in 14 parallel segments of 5.73 um. A positive
differential input (inp above inn) drives outp above outn.

We depart from the plan in seven places, each for a reason found in simulation.

- The X node carries a diode-connected device (MD, MDB) that is a 1/25 replica
  of M11. M11 is then a current mirror of MD, so the output current tracks the
  current into X rather than the threshold of M11. The diode also clamps X
  when the input pair carries no current. With both inputs at 0 V the
  powerup bench (case fault_inputs_low, schematic, tt) finds 1.81 V on the GS
  pair of M13, where the plan's circuit reached about 2.3 V.
- R_X returns to VDD, not to vcore. With R_X to vcore an absent vcore pulled X
  and X' low, M9/M10 pulled Y and Y' low while M11/M12 were off, and M13 saw
  2.6 V from drain to source (operating point at tt with VDD 3.3 V, vcore 0 V,
  ibias 50 uA). With R_X to VDD the core draws nothing from vcore, so no power
  sequence depends on vcore and no body junction is forward biased when vcore
  comes up first. vcore remains a pin for the offset loop.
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
  that makes Y a divider of VDD (2.45 V with M9 off), independent of the
  resistor corner.
- A 150 fF MIM capacitor joins X to OUTP (CN) and X' to OUTN (CNB). OUTP moves
  in phase with X at about five times its amplitude, so each capacitor takes
  about 600 fF off its X node. This is the negative-capacitance pair of the
  architecture's Budgets section, drawn as two capacitors.
- A 400 fF MIM capacitor loads Y (CY) and Y' (CYB). Without it Y fell ahead of
  OUT on every falling output edge, because X falls fast (the pair pulls it)
  while X' rises slowly, and M14 saw 2.14 V from drain to source at tt (prbs
  bench on the schematic with the extracted wiring capacitance lumped per
  net). With 400 fF the Y time constant matches the output's and the figure
  drops to 1.88 V. The plan keeps every RC network off the cascode gates, so
  this is a deliberate departure. It also raised the small-signal bandwidth
  of that schematic from 3.2 to 3.4 GHz. These figures were taken with the
  prbs input at 1.0 Vppd, twice the specified level, as every prbs figure
  before commit 11c2f96. At the true 0.5 Vppd the review of the first cut
  found 2.07 V at tt without CY. CY and CYB are an RC network on the cascode
  gates, which the specification excludes, so they stand in the pending list
  until the sized driver replaces them.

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
| RX, RXB | vdd, X | 5.73 | 34.0 | 2 in parallel | 1.0 kohm |
| RY, RYB | vdd, Y | 5.73 | 14.26 | 4 in parallel | 220 ohm |
| RS, RSB | Y, vss | 5.73 | 21.1 | 2 in parallel | 630 ohm |
| RT | vdd, tail reference | 0.69 | 20 | 2 in series | 20 kohm |
| RB | vdd, ibias | 1.41 | 45 | 4 in series | 43 kohm |
| RPN, RPP | vdd, out | 5.73 | 23.4 | 14 in parallel | 100 ohm |

| capacitor | top plate, bottom plate | W x L (um) | value |
|---|---|---|---|
| CN, CNB | X, OUTP (X', OUTN) | 8.5 x 8.5 | 150 fF |
| CY, CYB | Y, vss (Y', vss) | 14 x 14 | 400 fF |

Every resistor carries at most 400 uA per um of width. R_Y, R_S and R_X are
split into parallel segments for that, because R_Y alone carries up to 9 mA.

The res_high_po values follow from 324 ohm per square and 73 ohm for the two
end contacts of a 5.73 um segment, read off ngspice operating points of single
segments at tt.

## Levels at tt

From `studies/levels/levels.sp`, a DC sweep of the differential input at tt
with 100 ohm loads to VDD. The M11 side is shown. M11 reaches 39.2 mA at most,
so the 41 mA level of the plan is replaced by the largest current the sweep
reaches.

| M11 current | input (V) | X (V) | Y (V) | Z (V) | OUTN (V) |
|---|---|---|---|---|---|
| 1 mA | -0.258 | 0.647 | 2.308 | 1.659 | 3.250 |
| 21 mA | +0.031 | 0.989 | 1.929 | 0.961 | 2.251 |
| 39.2 mA | +0.322 | 1.240 | 1.469 | 0.320 | 1.345 |

The Z window of the Budgets section holds at tt. At OUT 3.25 V, Z is 1.66 V,
inside 1.3 V to 1.85 V, so M13 has 1.59 V from drain to source. At the bottom,
Z is 0.32 V, below 1.0 V. Y moves 0.84 V while OUT moves 1.90 V, which is the
CSC at work.

The largest swing is limited at the bottom, where Y falls far enough that M13
can no longer carry more than 39.2 mA. The first cut therefore aims at about
3.8 Vppd at tt, not the 4.0 Vppd target, because a larger Y swing, or a higher
Y, breaks the Z window at the cold corners during PRBS edges. The corner
figures after extraction follow.

## Results after extraction

From `.ci/run` in a clean clone of commit 7ba5fb7 (2026-12-20, pinned to six
cores), which runs `signoff run signoff/csc_driver.toml` on the RC extraction
of the layout at all eleven corners. The prbs input is the specified 0.5 Vppd
and the guard rings have the sparser taps of the note Driver benches, section
Extraction size. The first-cut column is the run of commit e466608, whose prbs
input was 1.0 Vppd, so its prbs rows are not comparable.

| row | limit | worst | corner | best | first cut, worst |
|---|---|---|---|---|---|
| swing | at least 2.0 Vppd | 3.08 Vppd | fs_hot | 3.72 Vppd | 3.58 Vppd (ss_hot) |
| stress | at most 1.95 V | 1.765 V | ff_cold | 1.544 V | 1.898 V (ff_cold) |
| gain | at least 14 dB | 16.89 dB | fs_hot | 19.55 dB | 16.9 dB (fs_hot) |
| bandwidth | at least 2.5 GHz | 2.596 GHz | ss_hot | 3.21 GHz | 2.63 GHz (ss_hot) |
| supply | at most 70 mA | 67.99 mA | fs_hot | 51.4 mA | 64.7 mA (ff_cold) |
| powerup_stress | at most 1.95 V | 1.869 V | sf_hot | 1.783 V | 1.859 V (sf_hot) |
| pullup_density | at most 500 uA/um | 399 uA/um | ss_cold | 263 uA/um | 422 uA/um (ff_cold) |
| body_forward | at most 0.3 V | 0.026 V | sf_cold | 0.013 V | 0.027 V (ff_cold) |
| powerup_body_forward | at most 0.3 V | 0.495 V (missed) | fs_cold | 0.374 V | 0.496 V (fs_cold) |

The powerup_body_forward row misses in the power-down case where VDD falls in
10 ns. The isolated p-well of the bias replica M10R and the substrate side of
one device lag the falling rail. It stands in the pending list. The supply row
has the least margin, 2 mA at fs_hot. The sparser taps cost 1.2% of bandwidth
at ss_hot (2.628 GHz before them, same ac bench).

## Fixed-gate level

The y_node_fixed fault replaces the CSC gate drive of M13 and M14 by a fixed
level, under which signoff expects the stress row to fail. The level follows
the fixed-gate rule, the highest gate level that keeps M13 saturated at the
bottom of the swing:

    Y = OUT_min + VGS13(I_max) - VDSAT13

OUT_min and I_max are taken from the DC transfer of the schematic at the
largest input that the specified 0.5 Vppd PRBS gives, +0.25 V differential
with 100 ohm loads to VDD. The longest runs of the pattern settle close to
this level, and the DC point does not depend on the PRBS stimulus or on the
fault itself, where the output undershoots by a different amount after each
edge. VGS13 and VDSAT13 are M13's own BSIM operating point at that current.
`studies/levels/corners.tcl` runs one ngspice process per corner of the
locked specification and writes `studies/levels/corners.txt`. The table is
from that script at commit 1089160 (2026-12-20).

| corner | OUT_min (V) | I_max (mA) | VGS13 (V) | VDSAT13 (V) | Y rule (V) | CSC Y, top to bottom (V) |
|---|---|---|---|---|---|---|
| tt | 1.411 | 37.8 | 1.130 | 0.212 | 2.329 | 2.302 to 1.551 |
| tt_cold | 1.408 | 41.7 | 1.139 | 0.165 | 2.382 | 2.324 to 1.546 |
| tt_hot | 1.377 | 35.2 | 1.121 | 0.268 | 2.229 | 2.271 to 1.569 |
| ss_cold | 1.365 | 42.7 | 1.217 | 0.193 | 2.389 | 2.345 to 1.600 |
| ss_hot | 1.354 | 35.7 | 1.179 | 0.292 | 2.241 | 2.279 to 1.590 |
| ff_cold | 1.474 | 40.3 | 1.033 | 0.127 | 2.380 | 2.266 to 1.560 |
| ff_hot | 1.539 | 32.2 | 1.039 | 0.250 | 2.328 | 2.240 to 1.610 |
| sf_cold | 1.517 | 34.0 | 1.029 | 0.152 | 2.394 | 2.298 to 1.343 |
| sf_hot | 1.410 | 39.8 | 1.134 | 0.280 | 2.264 | 2.314 to 1.736 |
| fs_cold | 1.424 | 35.7 | 1.123 | 0.154 | 2.392 | 2.286 to 1.370 |
| fs_hot | 1.300 | 42.2 | 1.251 | 0.296 | 2.254 | 2.320 to 1.776 |

A fixed level must keep M13 saturated at every corner, so the fault uses the
lowest, 2.229 V at tt_hot. It is set to 2.23 V. The earlier 2.216 V came from
the plan's 41 mA and an OUT_min of 1.25 V, which this driver does not reach at
0.5 Vppd input.

### Bias of the fixed gate

Each gate gets its own bias, so that M13 and M14 do not kick each other
through a shared node. The gate is kicked at each edge through Cgd of M13,
as OUT moves by 2 V or more, and through Cgs, as Z moves by about 1.3 V. M13
is 252 um wide and has 210 fF of gate capacitance at the bottom of the swing
(ngspice operating point at tt), most of it to the source, besides the drain
overlap. With the gate held by an ideal source at 2.23 V on the schematic at
tt, the integrated gate current spans 400 fC over the PRBS at 0.5 Vppd input
and 540 fC at 1.0 Vppd, so at least 20 pF is needed per gate for 20 mV.

- A source follower would have to sink the edge current of several mA, which
  the supply budget does not allow, so the gate is held by decoupling.
- A slow divider lets the node settle at the mean of the two states, where
  each edge moves it by Q/C. A divider that recovers within a bit would move
  it by 2Q/C.
- The divider is a res_high_po of 2.85 um in three equal-width segments,
  1.45 kohm from VDD and 3.02 kohm to VSS at tt. It draws 0.74 mA and has a
  Thevenin resistance of 0.98 kohm. The segments are nearly alike, so the
  ratio moves little with the resistor corner.
- Twenty-four MIM capacitors of 38 x 38 um, about 70 pF at tt and 62 pF at
  the low capacitor corner, hold each gate. The KLayout deck refuses a MIM
  capacitor that is wider than 40 um both ways (capm.6). The time constant
  is about 70 ns.

Sixteen capacitors per gate were tried first. At 1.0 Vppd they left the M14
gate pieces 19.8 mV apart at the bit centres at ff_cold, so the count was
raised to twenty-four. The runs below show that the gate pieces are set by
the gate route, while the bias node gains from the larger capacitance (at
fs_cold and 0.5 Vppd, 9.0 mV with sixteen and 7.2 mV with twenty-four).

### Runs under the fault

The runs below are `signoff sim signoff/csc_driver.toml prbs --corner NAME` on
the RC extraction, in a copy of the branch with the patch of commit 687f81c
applied and `make netlists layout` run (2026-12-20). DRC, LVS and PEX of that
layout pass in `signoff run signoff/csc_driver.toml --only drc,lvs,pex`, with
an area of 280,630 um2 against 150,400 um2 without the fault. The bench at
this commit drives 1.0 Vppd, twice the specified input, because both input
sources take the full amplitude. The runs marked 0.5 Vppd had vin_diff_pp
halved in that copy only.

| corner | input (Vppd) | vpair_max (V) | set by | swing (Vppd) | gate pieces at bit centres, M13 / M14 (mV) | bias node at bit centres, M13 / M14 (mV) | CSC design vpair_max (V) |
|---|---|---|---|---|---|---|---|
| ss_cold | 1.0 | 2.073 | M14, OUTP to Z' | 4.85 | 8.5 / 17.9 | 6.7 / 13.5 | 1.866 |
| tt | 1.0 | 1.959 | M14, OUTP to Z' | 4.85 | 8.1 / 16.8 | 6.0 / 10.2 | 1.820 |
| ff_cold | 1.0 | 2.002 | M14, OUTP to Z' | 4.90 | 10.0 / 19.1 | 8.8 / 14.7 | 1.898 |
| ss_cold | 0.5 | 1.793 | M14, OUTP to Z' | 4.07 | 10.9 / 12.7 | 4.3 / 8.5 | 1.668 |
| tt | 0.5 | 1.709 | M14, OUTP to Z' | 4.01 | 12.5 / 15.1 | 3.8 / 7.6 | 1.669 |
| ff_cold | 0.5 | 1.775 | M14, OUTP to Z' | 4.19 | 8.6 / 12.0 | 5.1 / 8.9 | not run |
| tt_cold | 0.5 | 1.799 | M14, OUTP to Z' | 4.13 | 9.9 / 11.5 | 4.6 / 8.6 | not run |
| tt_hot | 0.5 | 1.629 | M14, OUTP to Z' | 3.82 | 15.4 / 19.2 | 3.2 / 6.5 | not run |
| ss_hot | 0.5 | 1.658 | M14, OUTP to Z' | 3.74 | 14.8 / 17.8 | 2.9 / 6.2 | not run |
| ff_hot | 0.5 | 1.653 | M12, Z' to VSS | 3.81 | 14.8 / 18.4 | 3.5 / 6.9 | not run |
| sf_cold | 0.5 | 1.831 | M14, OUTP to Z' | 4.31 | 14.8 / 16.9 | 3.7 / 7.8 | not run |
| sf_hot | 0.5 | 1.591 | M12, Z' to VSS | 3.52 | 7.3 / 10.5 | 4.1 / 8.0 | not run |
| fs_cold | 0.5 | 1.809 | M14, OUTP to Z' | 4.42 | 18.9 / 35.9 | 3.5 / 7.2 | not run |
| fs_hot | 0.5 | 1.571 | M14, OUTP to Z' | 3.38 | 7.4 / 10.2 | 3.8 / 7.7 | not run |

The CSC design's figures are from the same bench on the unchanged layout, at
the same input. The bias node is the divider's output, the quietest piece of
the gate net at the bit centres. With the fixed gate the output is no longer
held back by Y at the bottom, so at 1.0 Vppd the swing grows to 4.85 Vppd and
M14 sees the largest voltage from OUTP to Z'.

The stress row fails at all three corners run at 1.0 Vppd, so at the bench's
present input the fault is caught. At the specified 0.5 Vppd the row holds at
every corner, from 1.571 V at fs_hot to 1.831 V at sf_cold, so the fault is
not caught there. At tt it reads 1.709 V against 1.669 V for the CSC design,
and at ss_cold 1.793 V against 1.668 V. Sixteen capacitors per gate gave
stress figures within 17 mV of these at all eleven corners, from 1.575 V at
fs_hot to 1.848 V at sf_cold.

Over the whole window the gate pieces of M13 and M14 move 180 to 750 mV peak
to peak, in spikes of a few tens of ps at each edge. The extraction puts about
40 ohm (M13) and 70 ohm (M14) of gate route and poly between the capacitors
and the gate pieces, against 18 ohm between CY and the gate of M13 in the
normal layout, and the edge current is several mA. At the bit centres the
bias node moves at most 14.7 mV at 1.0 Vppd and 8.9 mV at 0.5 Vppd, within
20 mV. The gate pieces move up to 19 mV there at most corners and 36 mV at
fs_cold, where the driver still rings at the bit centre and its gate current
crosses the route resistance. Sixteen capacitors gave nearly the same figures
at the gate pieces, so the route, not the capacitance, sets them.

On the schematic, where each gate is one node, it moves at most 10.3 mV over
the whole window at 1.0 Vppd (ff_cold) and 6.8 mV at 0.5 Vppd (ss_cold) at
all eleven corners. These runs are the prbs bench started outside signoff,
with the model cards that `studies/levels/corners.tcl` writes for each
corner.

In the CI run of commit 7ba5fb7 (clean clone, 2026-12-20), which takes the
fault through signoff on the layout with the sparser guard-ring taps at the
specified 0.5 Vppd input, the stress row under the fault read 1.570 V
(fs_hot) to 1.821 V (sf_cold), against 1.544 V to 1.765 V for the CSC
design, so the fault is not caught. The swing grew to 3.38 to 4.42 Vppd. The
quietest piece of each gate net moved at most 8.9 mV at the bit centres, the
gate pieces up to 36.4 mV (M14, fs_cold), and up to 469 mV over the window.
