# Sizer agreement with ngspice

The sizer writes its predictions into the sizing file next to the sizes:
node voltages, the M13 current and the gm of every MOS device at both output
levels and at rest, and the gain and bandwidth of the ac bench, at every
corner of the locked specification. `studies/agreement/agreement.tcl`
writes the netlist from the same sizing file, runs one ngspice .op per
corner at the three input levels, and compares each prediction with the
simulated value. A relative error above 10% is a miss, and each miss must
become a row in `signoff/pending`.

The bench is the one the sizer assumes, with its numbers taken from the
sizing file's specification: VDD at 3.3 V, vcore at 1.8 V, 50 uA from VDD
into `ibias`, 100 ohm from each output to VDD and the inputs driven at the
pins. The output levels are +0.25 V of differential input about 1.2 V
(`low_out`, OUTN at the bottom of its swing) and -0.25 V (`high_out`).
The model header is the one signoff writes for the corner.

## Running

    taskset -c 6,7 make agreement AGREEMENT_OPTIONS="-sizes FILE -values VALUES"

| option | default | use |
|---|---|---|
| `-sizes` | `sizes/csc_driver.tcl` | sizing file with `sizes` and `predicted` |
| `-values` | `build/signoff/csc_driver/spec/values.csv` | values of a signoff run or of `signoff sim ... ac` |
| `-dc-only` | | leaves out gain and bandwidth, and says so in the table |
| `-out` | `build/agreement/agreement.md` | table |
| `-work` | `build/agreement` | netlist, one folder per corner, `agreement.tsv` with every comparison, `pending.txt` |
| `CORNER ...` | every corner | corners to run |

The script stops without a table when the sizing file has no `predicted`,
lacks a corner, a device or a number, when ngspice prints an error or leaves
out a value, and when the values file is missing or lacks a corner. The
corners run one after another in one ngspice process each. All eleven take
about 4 s.

## Comparison

- Every error is (sizer - ngspice) / ngspice. Node voltages are also given
  in mV.
- gm is BSIM4's internal value, `@m.xdut.xm7.msky130_fd_pr__nfet_01v8[gm]`
  for `XM7`. The kit's `sky130_fd_pr__nfet_01v8` is a subcircuit holding one
  M card, and ngspice's gm and id include the `m` of the instance (checked
  with m=1 against m=4 at tt).
- A device is off at a level where its simulated drain current is under 5%
  of its largest over the three levels. Its misses are counted apart from
  those of devices that are on, because small currents give large relative
  errors. They still go to `pending.txt`, with the share of current in the
  reason.
- The worst miss of each quantity is the largest relative error past 10%,
  the first of equal ones kept. Without a miss the table gives the largest
  error instead.

`pending.txt` holds one line per miss in the pending-list format, for
example

    liastack:agreement:M11_gm_low_out_tt             M11 gm at low_out, tt: sizer 207.4 mS, ngspice .op 167.5 mS (+23.8%)

which came from a copy of the example sizing with the M11 prediction at
`low_out`, tt raised from 167.4 mS to 207.4 mS.

## First run

The committed `sizes/csc_driver.tcl` is still the hand-sized first cut
without predictions, so `make agreement` on it stops. The run below uses
`build/sizes_example.tcl`, which the sizer wrote from a loosened
specification and which is not committed. Its numbers cannot be rebuilt
from the repository alone.

DC part, at commit f3a19d2:

    taskset -c 6,7 tclsh studies/agreement/agreement.tcl -sizes build/sizes_example.tcl -dc-only

| quantity | compared | misses | largest error | where |
|---|---|---|---|---|
| gm, devices on | 475 | 0 | +2.1% (M7, 5.899 mS against 5.780 mS) | low_out, sf_hot |
| gm, devices off | 20 | 0 | +4.2% (M7, 1.280 mS against 1.228 mS) | low_out, fs_cold |
| node voltage | 363 | 0 | +0.5%, +3 mV (Z, 0.6094 V against 0.6065 V) | low_out, sf_hot |
| M13 current | 33 | 0 | +2.3% (3.471 mA against 3.394 mA) | high_out, tt_cold |

The off devices are the input device on the side that the pair steers away
from (3.7% of its current at tt) and, at the cold corners, the diode MD or
MDB on the side of X that falls.

Gain and bandwidth were compared at tt only, on the schematic and not on
the extraction. The example sizing was copied to `sizes/csc_driver.tcl`,
`make netlists` was run, and neither copy was committed. The bench ran on
commit c0b8a8d with these copies in the working tree, and the comparison at
commit f3a19d2:

    taskset -c 6,7 signoff sim signoff/csc_driver.toml ac --schematic --corner tt --out build/ac_tt
    taskset -c 6,7 tclsh studies/agreement/agreement.tcl -sizes build/sizes_example.tcl -values build/ac_tt/spec/values.csv tt

| quantity | sizer | ac bench, schematic | error |
|---|---|---|---|
| gain | 20.16 dB | 20.21 dB | -0.2% |
| bandwidth | 2.727 GHz | 2.902 GHz | -6.0% |

## Limitations

- The gain and bandwidth rows of the specification hold on the extraction.
  The comparison above is on the schematic at one corner, so it only
  exercises the reading of the values file.
- `gm_pin`, which the sizer's gain uses, is not compared, because ngspice
  reports only the internal gm. The swing, supply current, X time constants
  and delay ratio are not compared either.
- The sizer's device tables come from ngspice runs of the same models, so
  the agreement tests the tables, the interpolation and the DC solver, not
  the models.
