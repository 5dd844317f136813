# Heacal build and checks

PYTHON ?= python3
SHELL := /bin/bash
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
VVP := build/heacal_ctrl.vvp
RTL := rtl/heacal_cosim.sv rtl/heacal_ctrl.sv rtl/heacal_clock_gate.sv

.PHONY: all deps rtl layout deviations run test pytest signoff stress crossings averaged decision plots logic linearity supply yield clean

all: rtl

deps:
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check pytest cocotb==2.1.0

rtl: $(VVP)

# Drawn cells' GDS and LEF, one Magic script a cell
DRAWN := $(filter-out primitives,$(basename $(notdir $(wildcard layout/*.tcl))))
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
GDS := $(foreach cell,$(DRAWN),build/layout/$(cell).gds)

layout: $(GDS)

build/layout/%.gds: layout/%.tcl layout/primitives.tcl
	@mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$*.tcl </dev/null >$*.log 2>&1 || { tail -20 $*.log; exit 1; }
	@test -s $@ || { echo "no GDS written for $*"; exit 1; }

$(VVP): $(RTL)
	@mkdir -p build
	iverilog -g2012 -o $@ $(RTL)

# Regenerate the committed capacitor deviations (fixed seed) and the capacitors that apply them
deviations:
	$(PYTHON) -m heacal.deviations -o netlist/deviations.spice --capacitors netlist/deviation_capacitors.spice

# Calibrate and convert at the typical corner, then print the codes
run: rtl layout
	signoff sim signoff/heacal.toml dc --corner tt --at vdd=1.5
	@cat build/signoff/heacal.sim.dc/spec/dc/tt_vdd_1.5/command.log

# Runs outside CI, whose figures are recorded in doc/crossings.rst

# dc at slow with a seed-1 set at the kit's older 2.8 %·um MIM matching
stress: rtl layout
	@mkdir -p build/stress
	$(PYTHON) -m heacal.deviations --matching stress -o build/stress/deviations.spice
	set -o pipefail; HEACAL_DEVIATIONS=build/stress/deviations.spice signoff sim signoff/heacal.toml dc --corner slow --at vdd=1.4 --out build/stress/signoff \
	  | tee build/stress/dc_slow.txt

# Each block's shortest bench and dc at the crossings of the specification's ranges
crossings: rtl layout
	@mkdir -p build/crossings
	set -o pipefail; signoff run benches/crossings.toml -v | tee build/crossings/run.txt; status=$$?; \
	  cp build/signoff/crossings/spec/table.md build/crossings/table.md; exit $$status

# dc at tt with 4 repeats of each residual measurement
averaged: rtl layout
	@mkdir -p build/averaged
	set -o pipefail; HEACAL_REPEATS=4 signoff sim signoff/heacal.toml dc --corner tt --at vdd=1.5 --out build/averaged/signoff | tee build/averaged/dc_tt.txt

# Comp1's decision time over its input at each corner, from the comp1_delay deck
DECISION_INPUTS := 0.05m,0.1m,0.2m,0.5m,1m,2m,5m,10m,20m,50m,100m

decision: layout
	@mkdir -p build/records
	@# An input below Comp1's own offset gives no decision time, which is recorded, not fatal
	for corner in tt slow fast; do \
	  signoff sim signoff/heacal.toml comp1_delay --corner $$corner --at input=$(DECISION_INPUTS) --out build/records/decision_$$corner \
	    > build/records/decision_$$corner.txt || echo "comp1_delay at $$corner: some inputs gave no decision time"; \
	done

# Records of the model, written into build/records and entered in doc/records.rst
MODEL := signoff sim signoff/heacal.toml model
SUPPLY_VDD := 1.3,1.4,1.5,1.6

# Code error over every code of the calibrated model at tt, parameters from the block simulations
linearity: layout
	@mkdir -p build/records
	set -o pipefail; HEACAL_LINEARITY=build/records/linearity.csv $(MODEL) -j 1 --corner tt --at vdd=1.5 \
	  --out build/records/linearity | tee build/records/linearity.txt

# SNDR of the model from 1.3 V to 1.6 V at each corner, two runs at a time
supply: layout
	@mkdir -p build/records
	$(MODEL) -j 2 --corner tt,slow,fast --at vdd=$(SUPPLY_VDD) --out build/records/supply | tee build/records/supply.txt
	$(PYTHON) -m heacal.records supply build/records/supply.csv build/records/supply

# Yield of sndr and of the eight-input code error over 200 seeds at both matching statements (model),
# slow at 1.4 V and tt, one run each at the same time
yield: layout
	@mkdir -p build/records
	HEACAL_YIELD=build/records/yield_slow.csv $(MODEL) -j 1 --corner slow --at vdd=1.4 --out build/records/yield_slow \
	  > build/records/yield_slow.txt & \
	HEACAL_YIELD=build/records/yield_tt.csv $(MODEL) -j 1 --corner tt --at vdd=1.5 --out build/records/yield_tt \
	  > build/records/yield_tt.txt; \
	wait $$!
	$(PYTHON) -m heacal.records merge build/records/yield.csv build/records/yield_slow.csv build/records/yield_tt.csv

# Datasheet plots from the records of make supply, make linearity and make decision, and the core's layout
plots: layout
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check matplotlib
	$(PYTHON) doc/plots.py
	$(PYTHON_EXE) doc/layout_image.py

# The controller's cocotb bench and reset test, outside signoff
logic: deps
	$(PYTHON) benches/logic.py

# The controller through the kit's stock OpenROAD flow, in build/flow
.PHONY: flow
flow:
	$(PYTHON) flow/flow.py

pytest: rtl
	$(PYTHON) -m pytest -q tests

# Every configuration, whole; open items are listed in signoff/pending
signoff: rtl layout
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

test: deps pytest signoff

clean:
	rm -rf build
