SHELL := /bin/bash
export TMPDIR := /tmp
export PDK_ROOT ?= /opt/pdk

VENV := .venv
PYTHON := $(VENV)/bin/python
ACTIVATE := source $(VENV)/bin/activate
CONFIG := signoff/sulfur_hold.toml
CORNERS := tt slow cold fast

.PHONY: all setup build netlist tables test pytest signoff blocks crossings sfdr_cpu clean

all: build blocks signoff

setup: $(VENV)/ready

$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

# logic netlist from the rtl, checked against the committed copy
build: setup netlist
	git diff --exit-code -- cells/th_ctrl.sp

netlist: setup
	yosys -q -c scripts/synth_th_ctrl.tcl
	$(PYTHON) scripts/write_th_ctrl_sp.py

tables: setup
	$(PYTHON) -m sulfurhold.tables --out tables

test: build pytest signoff

pytest: setup
	$(PYTHON) -m pytest -q tests

signoff: setup
	$(ACTIVATE) && signoff run $(CONFIG)

BLOCK_BENCHES := ron turnoff top_ron hold_ron cmp_cv clock_phases wake_ron kit_cells
CROSSINGS := slow_cold_bcs fast_hot_low

# block runs of the design review, outside signoff's rows
define block_runs
	mkdir -p build/blocks
	$(ACTIVATE) && set -o pipefail && for bench in $(BLOCK_BENCHES); do \
	  for corner in $(1); do \
	    signoff sim benches/blocks/blocks.toml $$bench --corner $$corner \
	      | tee build/blocks/$$bench.$$corner.txt || exit 1; \
	  done; \
	done
endef

blocks: setup
	$(call block_runs,$(CORNERS))

# the same runs once at the crossings of the specification's ranges
crossings: setup
	$(call block_runs,$(CROSSINGS))

# cpu time of one sfdr run at tt, mismatch samples left out
sfdr_cpu: setup
	mkdir -p build/blocks
	$(ACTIVATE) && TIMEFORMAT='sfdr tt: cpu_s=%U wall_s=%R' && \
	  { time signoff sim $(CONFIG) sfdr --corner tt --samples 0 -j 1 ; } > build/blocks/sfdr_cpu.tt.txt 2>&1 && \
	  cat build/blocks/sfdr_cpu.tt.txt

clean:
	rm -rf build
