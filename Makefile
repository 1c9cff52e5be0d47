PYTHON ?= /usr/bin/python3
MAGIC_RC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

CELLS = csc_driver
NETLISTS = $(CELLS:%=cells/%.spice)
BUILT_NETLISTS = $(CELLS:%=build/cells/%.spice)
LAYOUTS = $(CELLS:%=build/layout/%.gds)

.PHONY: all netlists layout gmid gmid_fixture prbs_fixture test clean

# The committed netlists are rebuilt only by `make netlists`, so that signoff
# can compare them with the copies that `make` writes to build/cells.
all: $(BUILT_NETLISTS) layout

netlists: $(NETLISTS)

cells/%.spice: sizes/%.tcl sizer/netlist.tcl
	tclsh sizer/netlist.tcl $< $@

build/cells/%.spice: sizes/%.tcl sizer/netlist.tcl
	mkdir -p build/cells
	tclsh sizer/netlist.tcl $< $@

layout: $(LAYOUTS)

build/layout/%.gds: sizes/%.tcl $(wildcard layout/*.tcl)
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/build.tcl </dev/null

gmid:
	tclsh gmid/sweep.tcl

gmid_fixture:
	tclsh gmid/sweep.tcl -corners tt -out tests/fixtures -prefix gmid_ -work build/gmid/fixture -lengths '0.15 0.5' -vds '0.05 0.9 1.8' -vsb '0 0.3'

# The prbs fixture is cut from a run on the schematic at tt, every second row kept.
prbs_fixture:
	signoff sim signoff/csc_driver.toml prbs --schematic --corner tt --out build/benches/fixture
	$(PYTHON) tests/crosscheck_measure.py --make-fixture build/benches/fixture/spec/prbs/tt --keep-every 2

test:
	tclsh tests/run.tcl
	$(PYTHON) tests/crosscheck_measure.py
	$(PYTHON) tests/crosscheck_ac.py

clean:
	rm -rf build
