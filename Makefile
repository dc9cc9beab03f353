PYTHON ?= python3
CONFIG := signoff/fibsar.toml

.PHONY: all setup rtl tables test levels signoff clean

all: rtl

rtl: build/rtl/sar_cosim.vvp

# kit cell models for the clock gates, read in place
CELL_MODELS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog

build/rtl/sar_cosim.vvp: rtl/sar_ctrl.sv rtl/sar_cosim.sv $(CELL_MODELS)/primitives.v $(CELL_MODELS)/sky130_fd_sc_hd.v
	mkdir -p build/rtl
	iverilog -g2012 -Wall -DFUNCTIONAL -DUNIT_DELAY=\#0.05 -s sar_cosim -o $@ $^

tables:
	$(PYTHON) tools/tables.py

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

test: setup rtl
	$(PYTHON) -m pytest -q tests

levels: rtl layout
	signoff sim $(CONFIG) levels --corner tt

signoff: rtl layout
	signoff run $(CONFIG)

clean:
	rm -rf build

.PHONY: layout
layout: setup
	$(PYTHON) layout/draw.py build/gds

.PHONY: crossings mismatch

crossings: rtl layout
	$(PYTHON) tools/records.py crossings

mismatch: rtl layout
	$(PYTHON) tools/records.py mismatch

.PHONY: logic

logic:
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
