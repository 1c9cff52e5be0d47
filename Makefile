PYTHON ?= /usr/bin/python3
MAGIC_RC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

CELLS = csc_driver
NETLISTS = $(CELLS:%=cells/%.spice)
LAYOUTS = $(CELLS:%=build/layout/%.gds)

.PHONY: all netlists layout test clean

all: netlists layout

netlists: $(NETLISTS)

cells/%.spice: sizes/%.tcl sizer/netlist.tcl
	tclsh sizer/netlist.tcl $< $@

layout: $(LAYOUTS)

build/layout/%.gds: sizes/%.tcl $(wildcard layout/*.tcl)
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/build.tcl </dev/null

test:
	tclsh tests/run.tcl
	$(PYTHON) tests/crosscheck_measure.py

clean:
	rm -rf build
