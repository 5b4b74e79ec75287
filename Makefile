# ============================================================================
# Makefile  azure-spin build, tests and channel runs
# ============================================================================

SIGNOFF  ?= signoff
CONFIG   := signoff/hall_channel.toml
PYTHON   ?= python3
CORNER   ?= tt

.PHONY: reading layout test unit signoff bench crossings clean

# one channel reading at +100 mT at the typical corner
reading:
	$(SIGNOFF) sim $(CONFIG) reading --corner $(CORNER)

# drawn first integrator: build/gds/integrator1.gds
layout:
	$(PYTHON) layout/integrator1.py

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------
test: unit signoff

unit:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

signoff:
	$(SIGNOFF) run $(CONFIG)

# one bench at one corner while designing: make bench BENCH=span CORNER=ss_cold
bench:
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# span at the vertices of the ranges and block benches at the crossings,
# outside CI; writes doc/crossings.rst
crossings:
	$(PYTHON) scripts/crossings.py

clean:
	rm -rf build
