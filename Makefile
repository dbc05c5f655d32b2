PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
XSCHEM := xschem --rcfile xschem/xschemrc --tcl 'set undo_type memory' -n -s -q -x
CELLS := bgr_core

.PHONY: all size netlist layout predict signoff test pytest clean

all: size netlist layout signoff

# SIZING
size:
	walts size spec/tempsens.toml

# SCHEMATICS
netlist: $(CELLS:%=build/xschem/%.spice)

build/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/xschem $(HOME)/.xschem
	$(XSCHEM) -o build/xschem $<
	@test -s $@

# LAYOUT
layout: $(CELLS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl layout/%_sizes.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $<
	@test -s $@

# PREDICTION CHECK
predict: size netlist
	walts predict spec/tempsens.toml --netlist build/xschem/bgr_core.spice

# SIGN-OFF
signoff: netlist layout
	signoff run signoff/tempsens.toml

pytest: netlist layout
	$(PYTHON) -m pytest -q tests

test: pytest
	/usr/bin/time -f 'signoff run CPU time: %U s user, %S s system, %e s elapsed' \
		signoff run signoff/tempsens.toml

clean:
	rm -rf build
