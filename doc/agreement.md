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

## Run

The committed `sizes/csc_driver.tcl` is still the hand-sized first cut
without predictions, so `make agreement` on it stops. The study runs on
`studies/agreement/sized_e.tcl`, which the sizer wrote from
`studies/agreement/spec_e.tcl`, the method of the no-CY variant e with its
limits loosened (tail margin 0.04 V, bandwidth 1.8 GHz, gain 12 dB, input
range 0.4 V), so that the sizer writes it. Its table is the note Sizer
agreement, run on the sizing e, generated at commit 1c10fc6.

The gain and bandwidth come from `signoff sim signoff/csc_driver.toml ac
--corner C` on the extraction of that sizing at all eleven corners, run at
commit 10f9ddd with `sized_e.tcl` copied to `sizes/csc_driver.tcl` (not
committed) and its layout built. Their values are kept in
`studies/agreement/ac_values_e.csv`.

| quantity | compared | misses | largest error | where |
|---|---|---|---|---|
| gm, devices on | 471 | 0 | -1.9% (M5, 30.7 mS against 31.29 mS) | low_out, fs_hot |
| gm, devices off | 24 | 0 | +3.6% (M9, 0.05906 mS against 0.05701 mS) | high_out, ss_cold |
| node voltage | 363 | 0 | +0.7%, +2 mV (tail, 0.2423 V against 0.2407 V) | low_out, fs_hot |
| M13 current | 33 | 0 | +2.1% (6.782 mA against 6.642 mA) | high_out, fs_hot |
| gain | 11 | 1 | -16.7% (12.13 dB against 14.57 dB) | ff_hot |
| bandwidth | 11 | 1 | +17.0% (3.309 GHz against 2.828 GHz) | ff_cold |

The two misses stand in `signoff/pending`. At ff_hot the sizer predicts
less gain than the extraction gives, so its gain bound refuses designs that
would hold. At ff_cold it predicts more bandwidth than the extraction gives;
ff_cold is not the corner that binds the bandwidth row (ss_hot and tt_hot
are), but the allowance was calibrated on the first cut, and at ff_cold
the first cut was predicted 9% high as well.

## Limitations

- `gm_pin`, which the sizer's gain uses, is not compared, because ngspice
  reports only the internal gm. The swing, supply current, X time constants
  and delay ratio are not compared either.
- The sizer's device tables come from ngspice runs of the same models, so
  the agreement tests the tables, the interpolation and the DC solver, not
  the models.
