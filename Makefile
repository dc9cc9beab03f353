VENV := build/venv
PYTHON := $(VENV)/bin/python
CONFIG := signoff/fibsar.toml

# the bench posts call python3, so every recipe finds the venv's first
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all setup rtl tables test levels signoff clean

all: rtl

rtl: build/rtl/sar_cosim.vvp

# kit cell models for the clock gates, read in place
CELL_MODELS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog

# a kit file that is not there means a wrong or missing PDK_ROOT, not a missing rule
$(CELL_MODELS)/%:
	@echo "$@ is missing: $(if $(strip $(PDK_ROOT)),PDK_ROOT=$(PDK_ROOT) holds no sky130A,PDK_ROOT is unset (set it to the folder that holds sky130A))" >&2; exit 1

build/rtl/sar_cosim.vvp: rtl/sar_ctrl.sv rtl/sar_cosim.sv $(CELL_MODELS)/primitives.v $(CELL_MODELS)/sky130_fd_sc_hd.v
	mkdir -p build/rtl
	iverilog -g2012 -Wall -DFUNCTIONAL -DUNIT_DELAY=\#0.05 -s sar_cosim -o $@ $^

tables: setup
	$(PYTHON) tools/tables.py

setup: $(VENV)/installed

# a fresh venv whenever requirements.txt changes, so no package outlives its pin
$(VENV)/installed: requirements.txt
	rm -rf $(VENV)
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

test: setup rtl layout
	$(PYTHON) -m pytest -q tests

# passes when every row is met or stands in signoff/pending, and names the pending ones
levels: rtl layout
	$(PYTHON) tools/levels.py --corner tt

signoff: rtl layout
	signoff run $(CONFIG)

clean:
	rm -rf build

.PHONY: layout
layout: setup
	$(PYTHON) layout/fib_dac.py build/gds
	$(PYTHON) layout/sampler.py build/gds
	$(PYTHON) layout/cm_gen.py build/gds
	$(PYTHON) layout/comparator.py build/gds
	$(PYTHON) layout/fibsar_core.py build/gds

# the macro: the flow's routed logic beside the drawn core, its netlist for LVS and its LEF
MACRO_FLOW := build/macro_flow
MACRO_RESULTS := $(MACRO_FLOW)/results/sky130hd/sar_ctrl/base

.PHONY: macro
macro: layout
	rm -rf $(MACRO_FLOW)
	mkdir -p $(MACRO_FLOW) build/lef
	TMPDIR=/tmp $(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/flow/config.mk WORK_HOME=$(CURDIR)/$(MACRO_FLOW) NUM_CORES=2 > $(MACRO_FLOW)/flow.log 2>&1 || { tail -n 30 $(MACRO_FLOW)/flow.log; exit 1; }
	FLOW_RESULTS=$(MACRO_RESULTS) NETLIST=$(MACRO_FLOW)/sar_ctrl.cdl openroad -no_init -no_splash -threads 1 -exit flow/netlist.tcl > $(MACRO_FLOW)/netlist.log 2>&1 || { cat $(MACRO_FLOW)/netlist.log; exit 1; }
	$(PYTHON) layout/fibsar.py build/gds $(MACRO_RESULTS)/6_final.gds
	cd build/lef && magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc < $(CURDIR)/layout/lef.tcl > magic.log 2>&1 || { tail -n 20 magic.log; exit 1; }
	test -s build/lef/fibsar.lef

# one conversion of the whole macro with the logic as transistors, recorded in doc/macro.md
.PHONY: macro-conversion
macro-conversion: rtl macro
	signoff sim tools/macro_records.toml macro_wake --corner tt --out build/macro_records

.PHONY: floorplan

floorplan: layout
	signoff extract $(CONFIG) fib_dac sampler comparator cm_gen fibsar_core
	$(PYTHON) doc/floorplan.py

.PHONY: crossings mismatch

crossings: rtl layout
	$(PYTHON) tools/records.py crossings

mismatch: rtl layout
	$(PYTHON) tools/records.py mismatch

.PHONY: logic

logic: setup
	$(PYTHON) tools/logic.py

.PHONY: flow

flow:
	bash flow/run.sh

.PHONY: records

records: layout
	$(PYTHON) model/records.py

.PHONY: plots

plots: setup rtl layout
	signoff sim $(CONFIG) wake --corner tt --out build/datasheet/wake
	signoff sim $(CONFIG) model --corner tt,ss_cold,ff_hot -j 2 --out build/datasheet/model
	$(PYTHON) doc/plots.py

# idle sleep records
IDLE_CORNERS ?= tt
IDLE_RECORDS := build/idle_records

.PHONY: idle-records

idle-records: rtl layout
	signoff sim signoff/fibsar.toml idle --corner tt,ss_cold,ff_hot -j 2 --out $(IDLE_RECORDS)/idle
	signoff sim tools/idle_records.toml idle_leak --corner tt,ss_cold,ff_hot -j 2 --out $(IDLE_RECORDS)/leak
	# a missed row of this run (the current goal) must not stop the records; idle_plot.py fails
	# when a figure of it is missing
	-signoff sim signoff/fibsar.toml levels --corner $(IDLE_CORNERS) --samples 0 -j 2 --out $(IDLE_RECORDS)/levels
	signoff sim tools/idle_records.toml idle_100k idle_10k --corner $(IDLE_CORNERS) -j 2 --out $(IDLE_RECORDS)/rates
	$(PYTHON) doc/idle_plot.py $(IDLE_RECORDS)
