# Driver DC sweep

We sweep the differential input of the driver schematic from -0.5 V to
+0.5 V in 10 mV steps at every corner of the locked specification. Each
input moves by half of the differential value about the 1.2 V common mode,
behind 50 ohm per side. Every output is loaded by 100 ohm to VDD and 200 fF
to ground, `ibias` takes 50 uA from VDD, and VDD and vcore are 3.3 V and
1.8 V. The source, loads and bias are read from the benches' own parameter
file. The model cards are the kit's section for the process, with the
resistor and capacitor corner swapped in as the signoff header does.

The study is `studies/dc_sweep/dc_sweep.tcl`, which `make characterise`
runs. It reads the devices and nets from `cells/csc_driver.spice`, so it
follows the netlist when the sizer rewrites it. For every step it writes
X, Y, Z, OUTN, X', Y', Z', OUTP, the differential output, the largest
terminal pair of any MOS device (GS, GD, DS, GB, DB, SB) with its device,
and the VDSAT of the devices whose drains are on Z and Z'. These step tables
go to `build/characterise/dc_sweep/CORNER/steps.txt`. The summary below is
written to `build/characterise/dc_sweep.md` and one line per corner to
stdout.

## Figures

- The monotonic range is walked out from zero input on each side. An end is
  the last step before OUTP - OUTN turns back by more than 0.1 mV, a margin
  kept because the operating points converge only to ngspice's tolerances.
- The largest pair is taken over every step. Of equal steps the first (the
  more negative input) is kept, so XM11 at -0.5 V also stands for XM12 at
  +0.5 V.
- VDSAT is read from the operating point of XM11 (XM12) at the step of the
  lowest Z (Z').
- In the step tables Z' at every input equals Z at the opposite input, at
  every corner, so the table gives Z only.

## Results

Run with `taskset -c 1 make characterise` at commit a6d45cc, on the
schematic. The eleven corners took 8 s.

| corner | monotonic | monotonic range (V) | largest pair (V) | device, pair, input | lowest Z (V), input | VDSAT of XM11 there (V) | largest \|OUTP-OUTN\| (V), input |
|---|---|---|---|---|---|---|---|
| tt | no | -0.33 to 0.33 | 1.868 | XM11 ds, -0.50 | 0.222, +0.50 | 0.245 | 1.941, -0.33 |
| tt_cold | no | -0.34 to 0.34 | 1.932 | XM11 ds, -0.50 | 0.191, +0.50 | 0.190 | 2.000, -0.34 |
| tt_hot | no | -0.37 to 0.37 | 1.798 | XM11 ds, -0.50 | 0.269, +0.50 | 0.307 | 1.880, -0.37 |
| ss_cold | no | -0.30 to 0.30 | 1.893 | XM11 ds, -0.50 | 0.185, +0.50 | 0.221 | 1.978, -0.30 |
| ss_hot | no | -0.32 to 0.32 | 1.777 | XM11 ds, -0.50 | 0.254, +0.50 | 0.333 | 1.852, -0.32 |
| ff_cold | yes | -0.50 to 0.50 | 1.934 | XM11 ds, -0.50 | 0.237, +0.50 | 0.149 | 2.141, -0.50 |
| ff_hot | yes | -0.50 to 0.50 | 1.784 | XM11 ds, -0.50 | 0.327, +0.50 | 0.299 | 1.851, -0.50 |
| sf_cold | no | -0.29 to 0.29 | 1.923 | XM11 ds, -0.50 | 0.153, +0.50 | 0.179 | 1.813, -0.29 |
| sf_hot | yes | -0.50 to 0.50 | 1.868 | XM11 ds, -0.50 | 0.380, +0.50 | 0.316 | 2.110, -0.50 |
| fs_cold | no | -0.24 to 0.24 | 1.788 | XM11 ds, -0.50 | 0.120, +0.50 | 0.184 | 1.859, -0.24 |
| fs_hot | no | -0.43 to 0.43 | 1.775 | XM11 ds, -0.50 | 0.322, +0.50 | 0.332 | 2.001, -0.43 |

Every corner that is not monotonic folds back on both sides, symmetrically.

- The first cut folds back past +-0.33 V at tt, and past +-0.24 V at
  fs_cold. Only ff_cold, ff_hot and sf_hot stay monotonic over +-0.5 V.
- Z reaches 0.222 V at +0.5 V at tt, where XM11 needs 0.245 V. At the
  lowest Z, XM11 is below its VDSAT at seven corners and within 1 mV above it
  at tt_cold. It is 28 mV or more above it at the three monotonic corners.
- The largest pair stays under the 1.95 V stress limit at every corner. The
  closest are ff_cold (1.934 V) and tt_cold (1.932 V). These are DC levels,
  and the stress row itself is judged on the PRBS transient.
- The largest |OUTP - OUTN| is found at the fold, or at the end of the
  sweep where there is none.

The sweep is DC only, on the schematic, without mismatch. The offset over
200 mismatch samples, long PRBS runs and prbs at 1.0 and 1.6 Vppd input are
part of `make characterise` but not built yet. The target prints them as
"not built".
