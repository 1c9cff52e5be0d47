# Liastack

Liastack is a high-swing differential driver for silicon-photonic modulators on
SKY130 (`csc_driver`), together with the folded-cascode OTA (`fc_ota`) that
integrates its offset-correction loop. The driver runs from 3.3 V with only
1.8 V thin-oxide devices in its signal path. Device stress is held within the
kit's limits by cascade swing compensation, following "A 40-Gb/s Modulator
Driver Using Cascade Swing Compensation in 90 nm CMOS", Section II-B.

## Building and testing

    make            # netlists (into build/cells) and layouts from the sizing files
    make gmid       # gm/ID tables at every drawn width and corner, and passive tables, into build/gmid
    make sizes      # size fc_ota and the driver from sizer/specs/ into sizes/ and doc/ (the driver is refused today)
    make test       # Tcl tests of the build, netlist writer, measurements and studies, numpy cross-checks
    make netlists   # rewrite the committed netlists in cells/ after a sizing change
    make prbs_fixture  # rebuild the prbs waveform fixture of the tests (schematic, tt)
    make characterise  # DC sweep of the driver at every corner and fc_ota's offset over 200 samples, into build/characterise
    make agreement  # sizer predictions against ngspice at every corner, into build/agreement

The netlist and layout steps check the whole sizing file first. A fault
stops them with its file and line, and the device and field where there
are any. The layout step also stops before Magic starts when `PDK_ROOT`
does not hold sky130A's Magic rc file. A failed step leaves the netlists
and the layout of the last good build in place.

The sizer (note Driver sizer) writes a sizing file with every device and the
predictions behind it, its report, and the y_node_fixed patch at the
sizing's fixed-gate level. It refuses a specification that it cannot meet
and then writes nothing. The committed driver is still the hand-sized first
cut, because without the capacitors at Y no sizing has yet held gain and
bandwidth together after extraction (note Driver without CY).

`make gmid` builds a table for every finger width that the sizer draws
(`kit/widths.tcl`: nfet 1, 2, 5 and 7 um, pfet 1, 2 and 5 um) at every corner
of `signoff/csc_driver.limits.toml`: 77 tables named `<device>_w<W>_<corner>.tsv`,
whose headers give W and the grid (L 0.15, 0.5, 1 and 2 um; 16 VDS points;
VSB 0 to 0.6 V for the nfet, 0 for the pfet; VGS by 0.02 V). Besides BSIM4's
gm, gds and gmb, taken inside the kit's source and drain resistance, the tables
hold their values at the pins (`gm_pin`, `gds_pin`, `gmb_pin`), up to 13 % lower
in saturation and up to 38 % in deep triode. `gmid::table_for nfet 7 tt` loads
a table once and refuses a width that has none. A corner that is not in the
limits file (`-corners`), or whose process the kit's model library lacks, is
refused before anything is written. The sweep runs as many ngspice jobs at
once as `nproc` reports and reads only the FET parameters and models of the
kit's `.lib` section, which saves 5.4 s per job. Under `taskset -c 6,7` it took
68 and 72 s in two runs and wrote 259 MB (commit 5c8c274, 2026-12-20). It
also writes `passives_<corner>.tsv`: the sheet and end resistance of every
res_high_po width and the area and fringe capacitance of cap_mim, from
ngspice at each corner, which the sizer reads.

`signoff` is the project's sign-off tool. It is run from the repository root:

    signoff run signoff/csc_driver.toml
    signoff run signoff/fc_ota.toml

The last line of a run decides. Only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`,
each with the reason it is still open.

## Tools

| tool | used for |
|---|---|
| signoff | sign-off: DRC, LVS, extraction, the benches at every corner, faults |
| ngspice | gm/ID tables, the benches, the numpy cross-checks' second simulations |
| Magic | layout build (`layout/*.tcl`) |
| tclsh 8.6 | netlist writer, gm/ID sweeps and lookup, command benches, tests |
| python3 with numpy | cross-checks of the measurements |
| GNU make, rsync, patch | build; copying the locked limits; the test that every planted fault still applies |

The sky130A PDK must be installed under `$PDK_ROOT`. Netgen and KLayout are
run by signoff, not by the project's own scripts.

## Pins

| pin | kind | function |
|---|---|---|
| vdd | supply | 3.3 V |
| vcore | supply | 1.8 V for the OTA and the correction pair of the offset loop; the driver core draws nothing from it |
| vss | ground | |
| inp, inn | input | data, DC-coupled, common mode given in the datasheet |
| outp, outn | output | to the modulator segment |
| ibias | input | 50 uA reference current into the pin, which sits near 2.1 V; it must come from the VDD domain |

## Repository

| folder | contents |
|---|---|
| kit/ | device limits with their sources; the finger widths the sizer draws |
| gmid/ | gm/ID table sweeps at every drawn width and corner of the locked specification, and their lookup |
| sizer/ | the sizers of the driver (method, DC solver, small-signal model, bounds) and of fc_ota, their specifications, sizing-file check, netlist writer |
| sizes/ | one sizing file per cell, read by the netlist writer and the layout |
| cells/ | generated netlists |
| benches/ | ngspice decks and Tcl command benches |
| layout/ | leaf cells, tilers, block assembly, build and install of the GDS |
| signoff/ | sign-off configurations, copies of the locked limits, pending list |
| studies/ | node levels of the hand sizing, the fixed-gate level at every corner, the prbs time-step check, the DC sweep at every corner, the sizer's agreement with ngspice, the attempts to drop CY |
| doc/ | design notes and review findings |
| tests/ | Tcl tests, cases, fixtures, planted faults, numpy cross-checks |

Layouts and gm/ID tables are built under `build/`, which is not committed; small tt tables, one per device and width, are kept in `tests/fixtures` for the tests. The generated
netlists in `cells/` are committed, and signoff checks that they equal the
ones that `make` writes to `build/cells`.

## CI

`.ci/run` installs what it uses, builds the netlists, layouts and gm/ID
tables, sizes fc_ota again into `build/sizes` and runs `make test`, then
`signoff run` on `signoff/csc_driver.toml` and `signoff/fc_ota.toml`. It prints
`signoff/pending` and the time of every stage, and fails once it has run
past 55 minutes.

On a clean clone of commit ff8a170 with an empty HOME, pinned to two cores
(`taskset -c 0,1 bash .ci/run`) while the machine ran nothing else heavy, it
took 1,935 s (2026-12-20):

| stage | seconds |
|---|---|
| packages | 3 |
| build | 24 |
| gmid | 80 |
| sizes (fc_ota) | 55 |
| test | 105 |
| signoff csc_driver (spec 788, faults 683) | 1,472 |
| signoff fc_ota (extraction, spec 143, fault 53) | 196 |

signoff shares its cores among the faults that it runs side by side, so
`.ci/run` passes it `-j` of the core count times the number of faults.
Without that, the y_node_fixed fault ran its eleven corners one at a time,
and the same run on commit 7ba5fb7 took 4,181 s and failed the budget.

## Locked limits

The `signoff/*.limits.toml` files are copies of the shared lock folder that
sits beside the repository, and must not be edited here. After the lock
changes, copy it in from the repository root:

    rsync -rl --exclude pending <lock folder>/ .

`signoff lock` compares the project with the lock.
