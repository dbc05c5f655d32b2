ifndef PDK_ROOT
$(error PDK_ROOT is not set; it names the folder that holds sky130A)
endif
ifndef PYTHON_EXE
$(error PYTHON_EXE is not set; it names a Python that has the klayout module)
endif

PYTHON3 ?= python3
VENV := build/venv
PYTHON := $(VENV)/bin/python
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
XSCHEM := xschem --rcfile xschem/xschemrc --tcl 'set undo_type memory' -n -s -q -x
WALTS := PYTHONPATH=src $(PYTHON) -m walts
CELLS := bgr_core bgr_ota bgr

.PHONY: all venv size $(CELLS:%=size-%) check-size netlist layout guard-ring predict card \
	crossings ota-corners benchmark signoff test pytest clean

all: size netlist layout signoff

# PYTHON ENVIRONMENT
# The venv sees the system packages and adds pytest and an editable walts.
venv: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	$(PYTHON3) -m venv --system-site-packages $(VENV)
	$(PYTHON) -m pip install -q -e '.[test]'
	@touch $@

# SIZING
# CELLS is the sizing order of walts.cells, and make size sizes one cell after the other in
# it. Each size target names the netlists of other cells that its sizing reads (NEEDS in the
# cell's module): the OTA is sized for the extracted bgr_core, whose mirror gate is its load,
# and the start-up of bgr for the currents of both.
size: $(VENV)/installed
	@for cell in $(CELLS); do $(MAKE) --no-print-directory size-$$cell || exit 1; done

SIZE := $(WALTS) size spec/tempsens.toml --cell

$(CELLS:%=size-%): size-%: $(VENV)/installed
	$(SIZE) $*

size-bgr_ota: build/extracted/bgr_core.spice
size-bgr: build/extracted/bgr_core.spice build/xschem/bgr_ota.spice

# The committed schematics, symbols and sizes files must be what sizing the committed table
# writes. Every cell is checked before the target fails, and nothing is written.
check-size: $(VENV)/installed build/extracted/bgr_core.spice build/xschem/bgr_ota.spice
	@status=0; \
	for cell in $(CELLS); do $(SIZE) $$cell --check || status=1; done; \
	exit $$status

# The extracted netlist of a cell, from the sign-off's own extraction.
build/extracted/%.spice: build/layout/%.gds build/xschem/%.spice
	signoff extract signoff/tempsens.toml $*
	@test -s $@

# SCHEMATICS
netlist: $(CELLS:%=build/xschem/%.spice)

build/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/xschem $(HOME)/.xschem
	$(XSCHEM) -o build/xschem $<
	@test -s $@

# The bgr netlist holds the two cells' subcircuits.
build/xschem/bgr.spice: $(foreach cell,bgr_core bgr_ota,xschem/$(cell).sch xschem/$(cell).sym)

# LAYOUT
layout: $(CELLS:%=build/layout/%.gds)

build/layout/bgr.gds: build/layout/bgr_core.gds build/layout/bgr_ota.gds

build/layout/%.gds: layout/%.tcl layout/%_sizes.tcl layout/common.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $<
	@test -s $@

guard-ring: build/layout/bgr_core.gds
	$(PYTHON_EXE) layout/check_guard_ring.py build/layout/bgr_core.gds

# PREDICTION CHECK
# The bgr start-up is not sized again here: the check needs only its committed schematic, and
# a core sized for a wrong current (the ln8_as_8 fault) can leave no start-up that releases.
predict: size-bgr_core size-bgr_ota netlist
	$(WALTS) predict spec/tempsens.toml --netlist build/xschem/bgr_core.spice \
		--ota-netlist build/xschem/bgr_ota.spice --bgr-netlist build/xschem/bgr.spice

# CARD VIEW
# The sign-off models drop the temperature coefficient of res_xhigh_po, so the law is
# also judged on the kit's libs.tech/ngspice models here.
card: netlist
	$(WALTS) card --netlist build/xschem/bgr_core.spice --bgr-netlist build/xschem/bgr.spice

# CROSSINGS
# The bgr benches at the crossings of process, passives, supply and temperature that the
# specification allows, in both model views. Not part of make test. WORKERS caps the number of
# ngspice runs at once.
crossings: $(VENV)/installed build/extracted/bgr.spice
	$(WALTS) crossings --netlist build/extracted/bgr.spice $(if $(WORKERS),--workers $(WORKERS))

# OTA PREDICTIONS AT EVERY CORNER
# The DC gain and phase margin that WALTS predicts for bgr_ota beside its bench on the
# extracted cells, at every locked corner and temperature. Not part of make test. WORKERS caps
# the number of ngspice runs at once.
ota-corners: size-bgr_ota build/extracted/bgr_core.spice build/extracted/bgr_ota.spice
	$(WALTS) ota-corners --core-netlist build/extracted/bgr_core.spice \
		--ota-netlist build/extracted/bgr_ota.spice $(if $(WORKERS),--workers $(WORKERS))

# BENCHMARK
# make size with no recorded ngspice run and no gm/ID table (cold), then again on the same
# table (repeated). The layouts and the bgr_core extraction are built first, so both times
# are the sizing alone. The output of each make size goes to build/walts/benchmark_*.log, and
# the line of the cold table sweep, which the bgr_ota sizing runs, is printed from it.
benchmark: $(VENV)/installed build/extracted/bgr_core.spice build/xschem/bgr_ota.spice
	rm -rf build/walts/size build/walts/gmid
	@echo "make size on $$(nproc) CPUs, load average $$(cut -d' ' -f1-3 /proc/loadavg)"
	@time -f 'cold make size: %e s elapsed, %U s user, %S s system' \
		$(MAKE) --no-print-directory size > build/walts/benchmark_cold.log
	@grep "tables swept" build/walts/benchmark_cold.log
	@time -f 'repeated make size: %e s elapsed, %U s user, %S s system' \
		$(MAKE) --no-print-directory size > build/walts/benchmark_repeated.log

# SIGN-OFF
signoff: netlist layout
	signoff run signoff/tempsens.toml

pytest: $(VENV)/installed netlist layout
	$(PYTHON) -m pytest -q tests

test: check-size pytest predict card
	time -f 'signoff run CPU time: %U s user, %S s system, %e s elapsed' \
		signoff run signoff/tempsens.toml

clean:
	rm -rf build
