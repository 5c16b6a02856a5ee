SHELL := /bin/bash
export TMPDIR := /tmp
export PDK_ROOT ?= /opt/pdk
export FLOW_HOME ?= /opt/orfs/flow

VENV := .venv
PYTHON := $(VENV)/bin/python
ACTIVATE := source $(VENV)/bin/activate
CONFIG := signoff/sulfur_hold.toml
CORE_CONFIG := signoff/th_core.toml
CAPS_CONFIG := signoff/sample_caps.toml
CORNERS := tt slow cold fast
SFDR_CORNER_LOGS := $(foreach corner,$(CORNERS),build/signoff/sulfur_hold/spec/sfdr/$(corner)/post.log)

.PHONY: all setup build netlist flow logic tables test pytest signoff blocks crossings sfdr_cpu tolerance model sweep layout layout_caps layout_png layout_drc rules match budgets plots clean

all: build blocks signoff budgets

setup: $(VENV)/ready

$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

# logic netlist from the routed flow run, checked against the committed copy;
# the flow gives the same netlist on every run and thread count
build: setup netlist
	git diff --exit-code -- cells/th_ctrl.sp

netlist: setup
	scripts/flow_th_ctrl.sh --write

# slack and violations of th_ctrl through the stock OpenROAD flow
flow: setup
	scripts/flow_th_ctrl.sh

# self-checking bench and reset test of th_ctrl, as signoff's logic bench runs them
logic: setup
	$(PYTHON) -m sulfurhold.logic

tables: setup
	$(PYTHON) -m sulfurhold.tables --out tables

test: build pytest rules match signoff budgets

pytest: setup
	$(PYTHON) -m pytest -q tests

# the drawn blocks' configurations beside the whole macro's, which extracts them itself; their
# lines are printed after the macro's, and each configuration's verdict sets the status
signoff: setup layout
	mkdir -p build
	$(ACTIVATE) && { signoff run $(CORE_CONFIG) > build/signoff_core.txt 2>&1 & core=$$! ; } && \
	  { signoff run $(CAPS_CONFIG) > build/signoff_caps.txt 2>&1 & caps=$$! ; } && \
	  { signoff run $(CONFIG) ; macro=$$? ; } ; wait $$core ; core=$$? ; wait $$caps ; caps=$$? ; \
	  cat build/signoff_core.txt build/signoff_caps.txt ; test $$core = 0 && test $$caps = 0 && test $$macro = 0

BLOCK_BENCHES := ron turnoff top_ron top_turnoff hold_ron cmp_cv clock_phases wake_ron kit_cells
CORE_BENCHES := core_ron
CROSSINGS := slow_cold_bcs fast_hot_low

# block runs of the design review, outside signoff's rows; core_ron reads the extracted core
define block_runs
	mkdir -p build/blocks
	$(ACTIVATE) && set -o pipefail && for corner in $(1); do \
	  for bench in $(BLOCK_BENCHES); do \
	    signoff sim benches/blocks/blocks.toml $$bench --corner $$corner \
	      | tee build/blocks/$$bench.$$corner.txt || exit 1; \
	  done; \
	  for bench in $(CORE_BENCHES); do \
	    signoff sim benches/blocks/core.toml $$bench --corner $$corner \
	      | tee build/blocks/$$bench.$$corner.txt || exit 1; \
	  done; \
	done
endef

blocks: setup layout
	$(call block_runs,$(CORNERS))

# the same runs once at the crossings of the specification's ranges
crossings: setup layout
	$(call block_runs,$(CROSSINGS))

# cpu time of one sfdr run at tt, mismatch samples left out
sfdr_cpu: setup
	mkdir -p build/blocks
	$(ACTIVATE) && TIMEFORMAT='sfdr tt: cpu_s=%U wall_s=%R' && \
	  { time signoff sim $(CONFIG) sfdr --corner tt --samples 0 -j 1 ; } > build/blocks/sfdr_cpu.tt.txt 2>&1 && \
	  cat build/blocks/sfdr_cpu.tt.txt

# the sfdr record at tt as signed off and again at the tighter tolerances of
# benches/blocks/tolerance.toml, both at once, and the spectrum of their difference
TOLERANCE_RUNS := build/tolerance/reference/spec/sfdr/tt/wave.txt build/tolerance/tight/spec/sfdr/tt/wave.txt

tolerance: setup layout
	mkdir -p build/tolerance
	$(ACTIVATE) && \
	  { signoff sim $(CONFIG) sfdr --corner tt --samples 0 -j 1 --out build/tolerance/reference \
	      > build/tolerance/reference.txt 2>&1 & reference=$$! ; } && \
	  { signoff sim benches/blocks/tolerance.toml sfdr --corner tt --samples 0 -j 1 --out build/tolerance/tight \
	      > build/tolerance/tight.txt 2>&1 & tight=$$! ; } && \
	  { wait $$reference ; first=$$? ; wait $$tight ; second=$$? ; } && \
	  cat build/tolerance/reference.txt build/tolerance/tight.txt && test $$first = 0 && test $$second = 0
	set -o pipefail && $(PYTHON) -m sulfurhold.tolerance $(TOLERANCE_RUNS) --vdd 1.2 | tee build/tolerance/error.txt

# the model bench alone at tt, with its cpu time
model: setup layout
	mkdir -p build/blocks
	$(ACTIVATE) && TIMEFORMAT='model tt: cpu_s=%U wall_s=%R' && \
	  { time signoff sim $(CONFIG) model --corner tt -j 1 ; } > build/blocks/model_cpu.tt.txt 2>&1 ; \
	  status=$$? ; cat build/blocks/model_cpu.tt.txt ; exit $$status

# model SNDR and SFDR against input frequency, from the parameters of one model bench run
# at tt (the signoff run's by default); failed points are written to the table too
SWEEP_PARAMETERS ?= build/signoff/sulfur_hold/spec/model/tt/parameters.txt

sweep: setup
	$(PYTHON) -m sulfurhold.sweep $(SWEEP_PARAMETERS) --table build/sweep/sweep_tt.csv \
	  --summary doc/sweep_tt.csv --command "make sweep SWEEP_PARAMETERS=$(SWEEP_PARAMETERS)"

# drawn core and sampling capacitors: pcells from the kit, placed and wired by gdstk
KIT_KLAYOUT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
LAYOUT_GDS := build/layout/th_core.gds
CAPS_GDS := build/layout/sample_caps.gds

layout: setup
	$(PYTHON) layout/th_core.py
	$(PYTHON) layout/sample_caps.py

# the capacitors alone, for the planted fault that redraws them
layout_caps: setup
	$(PYTHON) layout/sample_caps.py

layout_png: layout
	LAYOUT_GDS=$(LAYOUT_GDS) LAYOUT_PNG_WIDTH=900 klayout -zz -r layout/png.py
	LAYOUT_GDS=$(CAPS_GDS) LAYOUT_PNG=doc/sample_caps_layout.png LAYOUT_PNG_WIDTH=600 klayout -zz -r layout/png.py

# the kit's deck on one thread, density left to the chip level
layout_drc: layout
	rm -rf build/layout/drc
	python3 $(KIT_KLAYOUT)/tech/drc/run_drc.py --path=$(LAYOUT_GDS) --topcell=th_core \
	  --run_dir=build/layout/drc --mp=1 --no_density

# budgets that signoff's goals check cannot read, since it bounds row figures only: matching
# of the drawn core's extracted couplings, aggressor by aggressor, and logic nodes kept off
# the boosted nodes and plates (net lists and bounds in sulfurhold/extracted.py)
match: layout
	$(ACTIVATE) && signoff extract $(CORE_CONFIG) th_core && signoff extract $(CAPS_CONFIG) sample_caps
	set -o pipefail && $(PYTHON) -m sulfurhold.extracted build/extracted/th_core.spice \
	  --pending signoff/pending --key th_core_match | tee build/extracted/match.txt
	set -o pipefail && $(PYTHON) -m sulfurhold.extracted build/extracted/sample_caps.spice --subckt sample_caps \
	  | tee build/extracted/match_caps.txt

# bounds on figures of the last signoff run that no row reads, one run a corner: the worst
# hand-written device of the stress runs and the held differential's motion over each hold of
# the sfdr records; a miss passes only while the pending list holds its key
budgets: setup
	$(PYTHON) -m sulfurhold.bound build/signoff/sulfur_hold/spec/stress/*/post.log --expect 4 \
	  --max hand_max_v=1.35 --pending signoff/pending --key stress_hand_max
	$(PYTHON) -m sulfurhold.bound $(SFDR_CORNER_LOGS) --expect 4 \
	  --max hold_drift_uv=73 --pending signoff/pending --key hold_drift

# datasheet curves from the last signoff run, the block runs and the model sweep
plots: setup layout_png
	$(PYTHON) scripts/plots.py

# the project's own LU.b and wide-metal spacing on the built core
rules: layout
	$(PYTHON) layout/rules.py build/layout/th_core.gds --cell th_core
	$(PYTHON) layout/rules.py build/layout/sample_caps.gds --cell sample_caps

clean:
	rm -rf build
