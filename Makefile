PYTHON ?= /usr/bin/python3
MAGIC_RC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

CELLS = csc_driver fc_ota
NETLISTS = $(CELLS:%=cells/%.spice)
BUILT_NETLISTS = $(CELLS:%=build/cells/%.spice)
LAYOUTS = $(CELLS:%=build/layout/%.gds)

SIZER = sizer/csc_driver.tcl sizer/driver.tcl sizer/devices.tcl sizer/smallsignal.tcl sizer/sizes.tcl \
	sizer/specs/csc_driver.tcl kit/limits.tcl kit/widths.tcl gmid/lookup.tcl

.PHONY: all netlists layout kit gmid gmid_fixture prbs_fixture sizes built_sizes characterise agreement test clean
.DELETE_ON_ERROR:

# The committed netlists are rebuilt only by `make netlists`, so that signoff
# can compare them with the copies that `make` writes to build/cells.
all: $(BUILT_NETLISTS) layout

netlists: $(NETLISTS)

cells/%.spice: sizes/%.tcl sizer/netlist.tcl sizer/sizes.tcl
	tclsh sizer/netlist.tcl $< $@

build/cells/%.spice: sizes/%.tcl sizer/netlist.tcl sizer/sizes.tcl
	mkdir -p build/cells
	tclsh sizer/netlist.tcl $< $@

layout: $(LAYOUTS)

# The sizing file is checked before Magic starts, and the old layout stays
# in place until layout/build.tcl has a complete GDS of the cell.
build/layout/%.gds: sizes/%.tcl sizer/sizes.tcl $(wildcard layout/*.tcl) | kit
	tclsh sizer/sizes.tcl $<
	mkdir -p build/layout
	LAYOUT_CELL=$* magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/build.tcl </dev/null

# The sizer writes the sizing file, its report and the y_node_fixed patch
# from the gm/ID tables, so `make gmid` comes first. `make sizes` renews the
# committed copies; CI writes them to build/sizes and signoff compares.
sizes:
	tclsh sizer/fc_ota.tcl
	tclsh sizer/csc_driver.tcl -out sizes/csc_driver.tcl -report doc/driver_sizing.md
	tclsh tests/faults/y_node_fixed.tcl sizes/csc_driver.tcl tests/faults/y_node_fixed.patch

built_sizes: build/sizes/csc_driver.tcl build/sizes/fc_ota.tcl

build/sizes/fc_ota.tcl: sizer/fc_ota.tcl sizer/sizes.tcl sizer/specs/fc_ota.tcl gmid/lookup.tcl gmid/corners.tcl signoff/fc_ota.limits.toml
	mkdir -p build/sizes
	tclsh sizer/fc_ota.tcl -out $@

build/sizes/csc_driver.tcl: $(SIZER) tests/faults/y_node_fixed.tcl
	mkdir -p build/sizes build/faults
	tclsh sizer/csc_driver.tcl -out $@ -report build/sizes/driver_sizing.md
	tclsh tests/faults/y_node_fixed.tcl $@ build/faults/y_node_fixed.patch

# Without the kit's rc file Magic falls back to its default technology, so
# the kit is looked for before Magic starts.
kit:
	@if [ -z "$(PDK_ROOT)" ]; then \
		echo "PDK_ROOT is not set; it must name the folder that holds sky130A" >&2; exit 1; fi
	@if [ ! -f "$(MAGIC_RC)" ]; then \
		echo "no sky130A kit under PDK_ROOT=$(PDK_ROOT): $(MAGIC_RC) is missing" >&2; exit 1; fi

gmid:
	tclsh gmid/sweep.tcl
	tclsh gmid/passives.tcl

# One small table per device and finger width at tt: L 0.15 um, VDS 0.9 and 1.8 V, VSB 0.
gmid_fixture:
	rm -f tests/fixtures/gmid_*.tsv
	tclsh gmid/sweep.tcl -corners tt -out tests/fixtures -prefix gmid_ -work build/gmid/fixture -lengths 0.15 -vds '0.9 1.8' -vsb 0

# The prbs fixture is cut from a run on the schematic at tt, every second row kept.
prbs_fixture:
	signoff sim signoff/csc_driver.toml prbs --schematic --corner tt --out build/benches/fixture
	$(PYTHON) tests/crosscheck_measure.py --make-fixture build/benches/fixture/spec/prbs/tt --keep-every 2

# The DC sweep is the only part built so far. The others are named, so that
# the run is not taken for a full characterisation.
characterise:
	tclsh studies/dc_sweep/dc_sweep.tcl
	signoff sim signoff/fc_ota.toml offset --samples 200 --out build/characterise/fc_ota_offset
	@echo "not built: driver offset over 200 mismatch samples with the offset loop closed"
	@echo "not built: long PRBS runs"
	@echo "not built: prbs at 1.0 and 1.6 Vppd input"

# Sizer predictions against ngspice at every corner. Gain and bandwidth come
# from the values of the last signoff run, so that run must be there, or
# AGREEMENT_OPTIONS must name another values file or give -dc-only.
agreement:
	tclsh studies/agreement/agreement.tcl $(AGREEMENT_OPTIONS)

test:
	tclsh tests/run.tcl
	$(PYTHON) tests/crosscheck_measure.py
	$(PYTHON) tests/crosscheck_ac.py

clean:
	rm -rf build
