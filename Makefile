# ----------------------------------------------------------------------------
# Makefile    Build, simulation and sign-off targets
# ----------------------------------------------------------------------------
PYTHON ?= python3
CONFIG := signoff/rectifier.toml

.PHONY: all setup tables typical coldstart quiescent bias reference crossings start-load corners plots layout layout-plot model offset-run trim-steps datasheet test signoff clean

all: test signoff

# ============================================================================
# Python packages
# ============================================================================
# the stamp keeps a fresh clone from needing a separate install step
PACKAGES := numpy pytest matplotlib gdstk
STAMP    := build/.packages

setup: $(STAMP)

$(STAMP):
	$(PYTHON) -m pip install --quiet --disable-pip-version-check $(PACKAGES)
	mkdir -p build && touch $@

# ============================================================================
# Generated tables
# ============================================================================
tables: $(STAMP)
	$(PYTHON) tables/generate.py

# ============================================================================
# Single benches at one corner
# ============================================================================
typical: layout
	signoff sim $(CONFIG) typical --corner tt

coldstart: layout
	signoff sim $(CONFIG) coldstart --corner slow

quiescent: layout
	signoff sim $(CONFIG) quiescent --corner tt --at vdd=1.8

bias: layout
	signoff sim $(CONFIG) bias_startup --corner tt
	signoff sim $(CONFIG) bias_loop --corner tt

# ============================================================================
# Runs outside CI
# ============================================================================
# the integration setting against its reference, one corner after another
# because each run empties the bench's folder
reference: layout
	for corner in tt slow fast; do signoff sim benches/studies.toml reference --corner $$corner || exit 1; done

# heaviest start-up load and the load that holds 1.2 V once active, kept in
# build/start_load/
start-load: layout
	rm -rf build/start_load && mkdir -p build/start_load
	for corner in tt slow fast; do \
	  signoff sim benches/studies.toml start_load --corner $$corner || exit 1; \
	  cp build/signoff/studies.sim.start_load/spec/start_load/$$corner/command.log build/start_load/$$corner.log || exit 1; \
	done
	signoff sim benches/studies.toml held_rail --corner slow

# range crossings, written to doc/corners.rst
crossings: layout
	$(PYTHON) benches/crossings.py

# corners, mismatch and trim, the drawn blocks, the crossings and the reference
corners: layout
	signoff run $(CONFIG)
	for cell in $(DRAWN); do signoff run signoff/$$cell.toml || exit 1; done
	$(MAKE) crossings reference

# ============================================================================
# Model and datasheet
# ============================================================================
# model curves with transistor end points, one corner after another because
# each run empties the bench's folder; results are kept in build/model/
MODEL_CORNERS := tt slow fast

model: layout
	for corner in $(MODEL_CORNERS); do \
	  signoff sim benches/studies.toml model_curves --corner $$corner || exit 1; \
	  rm -rf build/model/$$corner && mkdir -p build/model/$$corner; \
	  cp build/signoff/studies.sim.model_curves/spec/model_curves/$$corner/model.json \
	     build/signoff/studies.sim.model_curves/spec/model_curves/$$corner/model_curves.csv build/model/$$corner/ || exit 1; \
	done

# 20 mismatch seeds of the offset bench, logs kept in build/offset/
offset-run: layout
	signoff sim $(CONFIG) offset --corner tt
	rm -rf build/offset && mkdir -p build/offset
	for run in build/signoff/rectifier.sim.offset/spec/offset/tt_sample_*; do \
	  cp $$run/command.log build/offset/$$(basename $$run).log || exit 1; \
	done

# trim DAC steps of 20 copies of each core in each of ten mismatch samples,
# summed over all runs
TRIM_STEPS := build/signoff/studies.sim.trim_steps/spec/trim_steps

trim-steps: layout
	signoff sim benches/studies.toml trim_steps --corner tt -j 1
	$(PYTHON) benches/trim_steps.py --summary $(TRIM_STEPS)/tt_sample_*/command.log

plots: typical
	$(PYTHON) doc/plot_typical.py build/signoff/rectifier.sim.typical/spec/typical/tt doc/typical_coldstart.png

datasheet: model offset-run plots layout-plot
	$(PYTHON) doc/plot_datasheet.py build/model build/offset doc

# ============================================================================
# Drawn blocks (hand-placed gdstk scripts) and their pictures
# ============================================================================
# each drawing, its extraction, and the extraction with its parallel units
# merged, which the rectifier's benches simulate
DRAWN := forward_core clamp_core bias coldstart_bridge

layout: $(STAMP)
	for cell in $(DRAWN); do \
	  $(PYTHON) layout/$$cell.py build/layout/$$cell.gds || exit 1; \
	  signoff extract signoff/$$cell.toml $$cell || exit 1; \
	  $(PYTHON) layout/merge_units.py build/extracted/$$cell.spice build/merged/$$cell.spice || exit 1; \
	done

layout-plot: layout
	for cell in $(DRAWN); do $(PYTHON) layout/plot_layout.py build/layout/$$cell.gds doc/$${cell}_layout.png || exit 1; done

# ============================================================================
# Tests and sign-off
# ============================================================================
test: $(STAMP)
	$(PYTHON) -m pytest -q

signoff: layout
	signoff run $(CONFIG)
	for cell in $(DRAWN); do signoff run signoff/$$cell.toml || exit 1; done

clean:
	rm -rf build .pytest_cache
