# fujin-sense build and checks

PYTHON ?= python3
PYTHON_EXE ?= python3
CORNER ?= tt

.PHONY: all deps logic layout extraction picture test signoff check channel records clean

all: logic

# tools from Debian where the machine lacks them, and the Python packages the measurement code imports
deps:
	@for tool in iverilog:iverilog ngspice:ngspice; do \
	  command -v $${tool%%:*} >/dev/null || { apt-get update -qq && apt-get install -y -qq $${tool##*:}; }; \
	done
	@command -v signoff >/dev/null || { echo "signoff is not installed; it is the project's sign-off command" >&2; exit 1; }
	$(PYTHON) -m pip install -q -e '.[test]'

logic: build/logic/fujin_sar.vvp

build/logic/fujin_sar.vvp: rtl/fujin_sar.sv
	mkdir -p build/logic
	iverilog -g2012 -Wall -s fujin_sar -o $@ $<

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

# doc/model_records.md and its plots, committed: the model bench at each corner (cached under
# build/records, about 6 CPU-minutes a corner), then the model alone
records: extraction
	$(PYTHON) -m pip install -q -e '.[records]'
	$(PYTHON) -m fujin.records

clean:
	rm -rf build
