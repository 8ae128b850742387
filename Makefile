# 2.44 GHz LNA: sizing, simulation, layout, calibration and sign-off

PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))
PDK_ROOT ?= /opt/pdk
CONFIG := signoff/lna.toml
CONFIGS := signoff/lna_core.toml signoff/bias_dac.toml signoff/test_mux.toml signoff/detector.toml signoff/lna.toml
BENCHES := rf bias detector power whole
LAYOUT_CELLS := lna_core bias_dac test_mux detector
# The planted faults of a run share its cores equally; 10 gives each of the three
# faults of lna.toml 3 cores, so the model fault's five corners run in two rounds.
SIGNOFF_CORES ?= 10
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all sizing sim calibrate middle-inductor crossings plots layout layout-plots junctions model mismatch linearity touchstone results test signoff check clean

all: check

sizing:
	$(PYTHON) -m lna.sizing

# The sign-off configuration reads the drawn blocks' GDS and the compiled model
sim: layout model
	@for bench in $(BENCHES); do \
		echo "== $$bench at tt"; \
		signoff sim $(CONFIG) $$bench --corner tt || status=1; \
	done; \
	$(PYTHON) -m lna.table build/signoff; \
	exit $${status:-0}

calibrate: layout
	$(PYTHON) -m lna.calibrate

middle-inductor: layout
	$(PYTHON) -m lna.middle_inductor

# Each block's shortest bench at the crossings of the ranges; writes doc/crossings.md
crossings: layout
	$(PYTHON) -m lna.crossings

plots: layout
	$(PYTHON) -m lna.plots

# Draw each block with Magic into build/; Magic exits 0 even when its script fails,
# so the log is searched and the GDS must exist
layout: $(addprefix layout-,$(LAYOUT_CELLS))

layout-%: layout/%.tcl
	@echo "layout: drawing $*"
	@rm -rf build/mag/$* build/gds/$*.gds
	@mkdir -p build/mag/$* build/gds
	@$(MAGIC) layout/$*.tcl </dev/null >build/mag/$*.log 2>&1 || { tail -20 build/mag/$*.log; exit 1; }
	@if grep -q 'Error parsing' build/mag/$*.log || [ ! -s build/gds/$*.gds ]; then \
		echo "layout: $* failed, see build/mag/$*.log"; tail -20 build/mag/$*.log; exit 1; \
	fi
	@echo "layout: wrote build/gds/$*.gds"

# Verilog-A model; the compiled file is built, never committed
model: build/lna.osdi

build/lna.osdi: models/lna.va
	@mkdir -p build
	openvaf --target_cpu generic models/lna.va -o $@

# Records too long for CI: generated tables and plots under doc/
mismatch: layout
	$(PYTHON) -m lna.mismatch

linearity: layout model
	$(PYTHON) -m lna.linearity

# One Touchstone file per corner at the trimmed code, into build/touchstone/
touchstone: layout
	$(PYTHON) -m lna.touchstone

# Results table of the README and the datasheet, from the last signoff run of lna.toml
results:
	$(PYTHON) -m lna.results

layout-plots: layout
	$(KLAYOUT_PYTHON) layout/plot.py $(LAYOUT_CELLS)

# Source and drain diffusion of each net of the core, drawn against extracted
junctions: layout-lna_core
	signoff extract signoff/lna_core.toml lna_core
	$(KLAYOUT_PYTHON) layout/junctions.py lna_core

test:
	$(PYTHON) -m pytest -v tests

signoff:
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run -j $(SIGNOFF_CORES) $$config || exit 1; \
	done

check: layout model junctions signoff test

clean:
	rm -rf build .pytest_cache
