# ----------------------------------------------------------------------------
# Makefile    Build, simulation and sign-off targets
# ----------------------------------------------------------------------------
PYTHON ?= python3
CONFIG := signoff/rectifier.toml

.PHONY: all tables typical coldstart quiescent bias plots test signoff clean

all: test signoff

# ============================================================================
# Generated tables
# ============================================================================
tables:
	$(PYTHON) tables/generate.py

# ============================================================================
# Single benches at one corner
# ============================================================================
typical:
	signoff sim $(CONFIG) typical --corner tt

coldstart:
	signoff sim $(CONFIG) coldstart --corner slow

quiescent:
	signoff sim $(CONFIG) quiescent --corner tt --at vdd=1.8

bias:
	signoff sim $(CONFIG) bias_startup --corner tt
	signoff sim $(CONFIG) bias_loop --corner tt

# ============================================================================
# Datasheet plots (generated from a typical run)
# ============================================================================
plots: typical
	$(PYTHON) doc/plot_typical.py build/signoff/rectifier.sim.typical/spec/typical/tt doc/typical_coldstart.png

# ============================================================================
# Tests and sign-off
# ============================================================================
test:
	$(PYTHON) -m pytest -q

signoff:
	signoff run $(CONFIG)

clean:
	rm -rf build .pytest_cache
