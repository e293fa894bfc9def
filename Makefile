# rivdiv: build, simulate, test and sign off

CORNER ?= tt
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
PYTHON ?= python3
BENCHES := divide sensitivity quiet tia_loop testmode

PDK_ROOT ?= /opt/pdk
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: coupling iq-plot all build deps sim test layout test-python test-logic logic-bench logic-figure logic-reset flow flow-bench signoff trim schematic-rows budget map model model-record code-sweep iq-sensitivity iq-sign iq-start plots headroom buffer open_loop tia_input $(BENCHES) clean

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
	vvp -n build/rtl/tb_rivdiv_test $(LOGIC_ARGS)

# the logic row's bench: the failures as a figure, exit 0 when the bench ran
logic-figure:
	$(MAKE) -s logic-bench LOGIC_ARGS=+figure

logic-reset:
	mkdir -p build/rtl
	iverilog -g2012 -o build/rtl/tb_rivdiv_test_reset rtl/rivdiv_test.sv rtl/tb_rivdiv_test_reset.sv
	vvp -n build/rtl/tb_rivdiv_test_reset

# Test logic through OpenROAD-flow-scripts into build/flow, rerun from scratch
# when an input is newer than its results. flow-bench prints its violations and
# slack at the slow and fast corners.
FLOW_HOME ?= /opt/orfs/flow
FLOW_RESULTS := build/flow/results/sky130hd/rivdiv_test/base

flow: $(FLOW_RESULTS)/6_final.spef

$(FLOW_RESULTS)/6_final.spef: rtl/rivdiv_test.sv flow/config.mk flow/constraint.sdc flow/run.sh
	FLOW_HOME=$(FLOW_HOME) sh flow/run.sh

flow-bench: flow
	FLOW_HOME=$(FLOW_HOME) $(PYTHON) tools/flow_figures.py

# one bench at one corner, for example: make quiet CORNER=ss_cold
$(BENCHES): build
	signoff sim signoff/rivdiv.toml $@ --corner $(CORNER)

signoff: build
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

clean:
	rm -rf build

# trim search at every corner on rivdiv with the extracted core (and the bare
# schematic beside it), writes benches/trim_codes.spice and runs/trim*.csv
trim: layout
	$(PYTHON) tools/trim.py --record

# loop budget at every corner, writes runs/loop_budget.md (SCHEMATIC=1:
# runs/loop_budget_schematic.md); for one point, for example
# make budget CORNER=ff_cold FIN=4.7e9 VIN=0.2, which writes build/budget/loop_budget.md
budget:
	$(PYTHON) tools/budget.py --record $(if $(SCHEMATIC),--schematic) \
		$(if $(filter command line environment,$(origin CORNER)),--corner $(CORNER)) \
		$(if $(FIN),--fin $(FIN)) $(if $(VIN),--vin $(VIN))

# loop-gain model at one corner: lock band at 200 mV, and at tt the
# transistors' upper edge beside it
model: build
	signoff sim signoff/rivdiv.toml model --corner $(CORNER) --samples 0 --out build/model/band_$(CORNER)

# model at every corner and its sensitivity curves, into runs/model.md and
# runs/model_curve.csv; KEEP=1 keeps the results that build/model already holds
model-record: build
	$(PYTHON) -m model record $(if $(KEEP),--keep)

# division at 90 mV and supply current against trim code at tt, into runs/code_sweep.csv
code-sweep: build
	$(PYTHON) tools/code_sweep.py --record

# receive mode at every corner, into runs/iq_sensitivity.csv (smallest drive
# with both outputs dividing and Q lagging, 4.88 GHz), runs/iq_sign.csv (Q
# seeded like I at eight delays, 4.88 GHz, 200 mV) and runs/iq_start.csv (I
# seed alone, 4.70 and 5.06 GHz, 120 and 300 mV); IQ_JOBS caps the ngspice runs
IQ_JOBS ?= 2
iq-sensitivity: build
	$(PYTHON) tools/iq_sweeps.py sensitivity --record --jobs $(IQ_JOBS)

iq-sign: build
	$(PYTHON) tools/iq_sweeps.py sign --record --jobs $(IQ_JOBS)

iq-start: build
	$(PYTHON) tools/iq_sweeps.py start --record --jobs $(IQ_JOBS)

# H and the coupling's k at every corner, AC with the VCO off, into runs/coupling.md
coupling: build
	$(PYTHON) tools/coupling.py

# I and Q over the last output periods of divide_iq at tt, into doc/iq_waveform.png
iq-plot: build
	$(PYTHON) tools/iq_plot.py

# datasheet curves from the recorded runs, into doc/*.png
plots:
	$(PYTHON) tools/plots.py

# every divide and sensitivity row on the bare schematic (no wire loads) at
# every corner and the recorded codes, into runs/schematic_rows.txt
schematic-rows:
	{ echo "Generated by make schematic-rows: signoff sim signoff/rivdiv.toml divide sensitivity --corner tt,ss_cold,ss_hot,ff_cold --schematic"; \
	  signoff sim signoff/rivdiv.toml divide sensitivity --corner tt,ss_cold,ss_hot,ff_cold --schematic --out build/schematic_rows; } > runs/schematic_rows.txt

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
