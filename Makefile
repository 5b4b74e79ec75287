# ============================================================================
# Makefile  azure-spin build, tests and channel runs
# ============================================================================

SIGNOFF  ?= signoff
CONFIG   := signoff/hall_channel.toml
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON   ?= python3
CORNER   ?= tt

.PHONY: reading layout extract test unit signoff bench decimator crossings clean

# one channel reading at +100 mT at the typical corner
reading: extract
	$(SIGNOFF) sim $(CONFIG) reading --corner $(CORNER)

# drawn first integrator: build/gds/integrator1.gds
layout:
	$(PYTHON) layout/integrator1.py

# its extraction, with the parallel fingers of each transistor joined so that
# a channel reading costs what it does on the schematic
extract: layout
	$(SIGNOFF) extract layout/extract.toml integrator1 --to build/extracted --out build/signoff/extract
	$(PYTHON) layout/parallel_fingers.py build/extracted/integrator1.spice build/extracted/integrator1_joined.spice

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------
test: unit signoff

unit:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

# every configuration, whole; a failed one does not stop the others
signoff: extract
	@status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; exit $$status

# one bench at one corner while designing: make bench BENCH=span CORNER=ss_cold
bench: extract
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# decimator bench on the model's bitstream and reset test, in build/decimator
decimator:
	$(PYTHON) tb/decimator_checks.py bench
	$(PYTHON) tb/decimator_checks.py reset

# span at the vertices of the ranges and block benches at the crossings,
# outside CI; writes doc/crossings.rst
crossings: extract
	$(PYTHON) scripts/crossings.py

clean:
	rm -rf build
