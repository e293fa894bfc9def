# rivdiv: build, simulate, test and sign off

CORNER ?= tt
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
PYTHON ?= python3
BENCHES := divide sensitivity quiet tia_loop testmode

PDK_ROOT ?= /opt/pdk
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all build deps sim test layout test-python test-logic logic-bench logic-reset signoff trim trim-extracted budget map headroom buffer open_loop tia_input $(BENCHES) clean

all: build

build: build/cosim/rivdiv_test_cosim.so build/layout/core.gds build/layout/core_extracted.spice

build/cosim/rivdiv_test_cosim.so: rtl/rivdiv_test.sv rtl/rivdiv_test_cosim.sv tools/build_cosim.sh
	sh tools/build_cosim.sh

# Core layout: Magic draws build/layout/core.gds from layout/core.tcl, and
# layout/render.py (KLayout) renders it to doc/layout_core.png. Magic then
# extracts it flat, and tools/merge_fingers.py merges the fingers into the
# netlist that sign-off simulates.
layout: build/layout/core.gds build/layout/core_extracted.spice

build/layout/core.gds: layout/core.tcl layout/render.py
	rm -f $@
	$(MAGIC) layout/core.tcl </dev/null
	test -s $@
	$(KLAYOUT_PYTHON) layout/render.py $@ doc/layout_core.png --cell core --width 900

build/layout/core_extracted.spice: build/layout/core.gds layout/extract.tcl tools/merge_fingers.py circuits/core.spice
	rm -f $@ build/layout/extract/core_flat.spice
	$(MAGIC) layout/extract.tcl </dev/null
	test -s build/layout/extract/core_flat.spice
	$(PYTHON) tools/merge_fingers.py build/layout/extract/core_flat.spice --cell core --schematic circuits/core.spice -o $@

deps:
	$(PYTHON) -c "import pytest, numpy, matplotlib" >/dev/null 2>&1 || $(PYTHON) -m pip install --quiet -r requirements.txt

# the divider at the typical corner
sim: divide

test: deps test-python test-logic

test-python:
	$(PYTHON) -m pytest -q tests

test-logic: logic-bench logic-reset

logic-bench:
	mkdir -p build/rtl
	iverilog -g2012 -o build/rtl/tb_rivdiv_test rtl/rivdiv_test.sv rtl/tb_rivdiv_test.sv
	vvp -n build/rtl/tb_rivdiv_test

logic-reset:
	mkdir -p build/rtl
	iverilog -g2012 -o build/rtl/tb_rivdiv_test_reset rtl/rivdiv_test.sv rtl/tb_rivdiv_test_reset.sv
	vvp -n build/rtl/tb_rivdiv_test_reset

# one bench at one corner, for example: make quiet CORNER=ss_cold
$(BENCHES): build
	signoff sim signoff/rivdiv.toml $@ --corner $(CORNER)

signoff: build
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

clean:
	rm -rf build

# trim search at every corner, writes benches/trim_codes.spice and runs/trim.csv
trim:
	$(PYTHON) tools/trim.py --record

# the extracted check alone, at the codes already recorded
trim-extracted:
	$(PYTHON) tools/trim.py --record --extracted-only

# loop budget at every corner, writes runs/loop_budget.md (SCHEMATIC=1:
# runs/loop_budget_schematic.md); for one point, for example
# make budget CORNER=ff_cold FIN=4.7e9 VIN=0.2, which writes build/budget/loop_budget.md
budget:
	$(PYTHON) tools/budget.py --record $(if $(SCHEMATIC),--schematic) \
		$(if $(filter command line environment,$(origin CORNER)),--corner $(CORNER)) \
		$(if $(FIN),--fin $(FIN)) $(if $(VIN),--vin $(VIN))

# Lock map at one corner, writes runs/lock_map_CORNER.csv and .png. JOBS caps the
# ngspice runs at once, LABEL is appended to the names, SCHEMATIC=1 maps the
# schematic in place of the extracted core, and FIN or VIN (comma separated,
# Hz and V) run a subset, which stays in build/map/CORNER.
JOBS ?= 3
map:
	LOCK_MAP_JOBS=$(JOBS) LOCK_MAP_LABEL=$(LABEL) LOCK_MAP_FIN=$(FIN) LOCK_MAP_VIN=$(VIN) \
	LOCK_MAP_NETLIST=$(if $(SCHEMATIC),schematic,extracted) \
	signoff sim signoff/rivdiv.toml map --corner $(CORNER) --samples 0 --out build/map/$(CORNER)$(if $(LABEL),_$(LABEL)) $(if $(SCHEMATIC),--schematic)

# review runs on the schematic, with device names (headroom) or no row (buffer, open_loop, tia_input)
headroom buffer open_loop tia_input:
	signoff sim signoff/rivdiv.toml $@ --corner $(CORNER) --schematic
