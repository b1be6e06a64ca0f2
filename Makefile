# ---------------------------------------------------------------------------
# Makefile
# Build, run and test the Agrelta modulator
# ---------------------------------------------------------------------------

VENV     := .venv
PYTHON   := $(VENV)/bin/python3
SIGNOFF  := signoff
CONFIG   := signoff/agrelta.toml
export PATH := $(abspath $(VENV))/bin:$(PATH)
export TMPDIR ?= /tmp

.PHONY: all run test signoff histograms layout layout-picture ladder-mismatch startup-stuck model-plots \
        full-scale-start solver-compare clean

all: netlist

include mk/logic.mk
include mk/flow.mk
include mk/crossings.mk

spice/tap_decoder.spice $(MAP_LIBERTY): | $(VENV)/.done

# ---------------------------------------------------------------------------
# Python environment
# ---------------------------------------------------------------------------
$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $@

# ---------------------------------------------------------------------------
# Main job and tests
# ---------------------------------------------------------------------------
# run: whole modulator at typical, both modes, +-0.5 V; prints the converted values
run: $(VENV)/.done netlist layout
	$(SIGNOFF) sim $(CONFIG) modulator --corner tt

test: $(VENV)/.done netlist
	$(PYTHON) -m pytest -q tests

signoff: $(VENV)/.done netlist layout
	$(SIGNOFF) run signoff/integrator1.toml
	$(SIGNOFF) run $(CONFIG)

# Integrator output histograms from the last typical run of `make run`
histograms: $(VENV)/.done
	$(PYTHON) doc/plots/histograms.py build/signoff/agrelta.sim.modulator/spec/modulator/tt doc/integrator_histograms.png

# Model spectra, SNDR against level and histograms from a typical model run
model-plots: $(VENV)/.done netlist layout
	$(SIGNOFF) sim $(CONFIG) model --corner tt --samples 0 --out build/signoff/model_tt
	$(PYTHON) doc/plots/model_plots.py build/signoff/model_tt/spec/model/tt doc

# ---------------------------------------------------------------------------
# Drawn first integrator
# ---------------------------------------------------------------------------
PYTHON_EXE ?= /opt/eda/bin/python3
LAYOUT_GDS := build/layout/ota1.gds build/layout/sc_integrator1.gds build/layout/integrator1.gds

layout: $(LAYOUT_GDS)

$(LAYOUT_GDS) &: layout/integrator1.py
	$(PYTHON_EXE) layout/integrator1.py build/layout

layout-picture: layout
	$(PYTHON_EXE) layout/picture.py build/layout/integrator1.gds doc/integrator1_layout.png

# Ladder DAC level and threshold errors over 40 fixed-seed samples at slow_cold
ladder-mismatch: $(VENV)/.done
	$(SIGNOFF) sim $(CONFIG) ladder_mismatch --corner slow_cold --samples 40

# Start-up bench on a copy whose integrators are held in reset; it must not settle
startup-stuck: $(VENV)/.done
	rm -rf build/stuck && mkdir -p build/stuck
	git archive HEAD | tar -x -C build/stuck
	cd build/stuck && patch -p1 < tests/cases/startup_stuck_integrators.patch
	$(MAKE) -C build/stuck layout
	cd build/stuck && $(SIGNOFF) sim signoff/agrelta.toml startup --corner tt --samples 0

# Starts at +-0.9 V in both modes at slow_cold, from the operating point and
# after a reset pulse; prints the integrator peaks from each release
full-scale-start: $(VENV)/.done netlist layout
	$(SIGNOFF) sim $(CONFIG) full_scale_start --corner slow_cold --out build/signoff/full_scale_start

# Solver settings against a tight reference over 160 clocks, each corner in
# both modes, six runs at a time (doc/cpu_time.rst)
SOLVER_CORNERS := tt slow_cold fast_hot
solver-compare: $(VENV)/.done netlist layout
	for corner in $(SOLVER_CORNERS); do \
	    $(SIGNOFF) sim $(CONFIG) solver --corner $$corner --out build/signoff/solver_$$corner || exit 1; \
	done

clean:
	rm -rf build
