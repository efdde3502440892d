# fujin-sense build and checks

PYTHON ?= python3
PYTHON_EXE ?= python3
CORNER ?= tt

.PHONY: all deps logic logic-bench layout extraction picture test signoff check channel flow records levels clean

all: logic

# tools from Debian where the machine lacks them, and the Python packages the measurement code imports
deps:
	@for tool in iverilog:iverilog ngspice:ngspice; do \
	  command -v $${tool%%:*} >/dev/null || { apt-get update -qq && apt-get install -y -qq $${tool##*:}; }; \
	done
	@command -v signoff >/dev/null || { echo "signoff is not installed; it is the project's sign-off command" >&2; exit 1; }
	@missing=""; \
	for tool in openroad yosys klayout; do command -v $$tool >/dev/null || missing="$$missing $$tool"; done; \
	if [ -z "$(FLOW_HOME)" ]; then missing="$$missing FLOW_HOME"; \
	elif [ ! -f "$(FLOW_HOME)/Makefile" ]; then missing="$$missing $(FLOW_HOME)/Makefile"; fi; \
	if [ -n "$$missing" ]; then \
	  echo "missing for the logic's flow:$$missing (OpenROAD, Yosys, KLayout and OpenROAD-flow-scripts come with the machine, not from apt)" >&2; \
	  exit 1; \
	fi
	$(PYTHON) -m pip install -q -e '.[test]'

logic: build/logic/fujin_sar.vvp

build/logic/fujin_sar.vvp: rtl/fujin_sar.sv
	mkdir -p build/logic
	iverilog -g2012 -Wall -s fujin_sar -o $@ $<

# the logic's bench and reset test by hand, on figures from a JSON file in the model's form
FIGURES ?= build/logic/figures.json

logic-bench:
	@test -f $(FIGURES) || { echo "$(FIGURES) is missing: write the model's figures there or set FIGURES" >&2; exit 1; }
	$(PYTHON) -m fujin.logic_bench --figures $(FIGURES) --out build/logic/bench

# drawn detector core; PYTHON_EXE must have the klayout module
layout: build/layout/fujin_core.gds

build/layout/fujin_core.gds: layout/fujin_core.py
	$(PYTHON_EXE) layout/fujin_core.py

# Magic's extraction of the core, with its parallel MOS units folded back into m (fold_units.py says why)
extraction: build/extracted/fujin_core_folded.spice

build/extracted/fujin_core_folded.spice: build/layout/fujin_core.gds cells/fujin_core.spice cells/fujin_detector.spice cells/fujin_bias.spice cells/fujin_dac.spice layout/fold_units.py
	signoff extract signoff/core.toml fujin_core -D folded=
	$(PYTHON) layout/fold_units.py build/extracted/fujin_core.spice $@

# doc/fujin_core.png, committed
picture: layout
	$(PYTHON_EXE) layout/fujin_core_png.py

test: deps logic
	$(PYTHON) -m pytest -q tests

signoff: deps logic extraction
	signoff run signoff/core.toml
	signoff run signoff/fujin.toml

check: test signoff

# whole channel at one corner: calibrate with RF muted, then 94 GHz at -17 dBm
channel: deps logic extraction
	signoff sim signoff/fujin.toml channel --corner $(CORNER)

# fujin_sar through the stock ORFS flow, work under build/flow
flow:
	$(PYTHON) flow/run.py

# doc/model_records.md and its plots, committed: the model bench at each corner (cached under
# build/records, about 6 CPU-minutes a corner), then the model alone
records: extraction
	$(PYTHON) -m pip install -q -e '.[records]'
	$(PYTHON) -m fujin.records

# doc/level_comparison.md, committed: the RF benches at each corner with the long levels and the
# short ones, four runs at a time (cached under build/levels, about 130 CPU-minutes in all)
LEVEL_RUNS ?= build/levels

levels: deps logic extraction
	$(PYTHON) -m fujin.levels --runs $(LEVEL_RUNS)

clean:
	rm -rf build
