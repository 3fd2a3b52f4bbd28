# ------------------------------------------------------------------------------
# Makefile    simulation, tests and sign-off of garnet-rail
# ------------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

export PDK_ROOT ?= /opt/pdk

empty :=
space := $(empty) $(empty)

.PHONY: all sim check deps test signoff pending crossings clean

all: sim

# ------------------------------------------------------------------------------
# Set-up
# ------------------------------------------------------------------------------
deps:
	@$(PYTHON) -c "import numpy" || $(PYTHON) -m pip install --quiet numpy
	@$(PYTHON) -c "import pytest" 2>/dev/null || $(PYTHON) -m pip install --quiet pytest
	@$(PYTHON) -c "import klayout.db" 2>/dev/null || $(PYTHON) -m pip install --quiet klayout
	@command -v magic >/dev/null || { echo "magic not found"; exit 1; }
	@command -v ngspice >/dev/null || { echo "ngspice not found"; exit 1; }
	@command -v $(SIGNOFF) >/dev/null || { echo "signoff not found"; exit 1; }

# ------------------------------------------------------------------------------
# Main job
# ------------------------------------------------------------------------------
sim: deps
	$(SIGNOFF) sim signoff/garnet_rail.toml stage --corner tt
	$(SIGNOFF) sim signoff/garnet_rail.toml hd3 --corner tt

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------
check: layout test signoff pending

test: deps
	$(PYTHON) -m pytest -q tests

signoff: deps
	@mkdir -p build
	@for config in $(CONFIGS); do \
		start=$$(date +%s); \
		$(SIGNOFF) run $$config || exit 1; \
		echo "$$config: signoff run took $$(( $$(date +%s) - start )) s" | tee -a build/signoff_times.txt; \
	done

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: layout layout-picture

layout: deps build/layout/input_core.gds

build/layout/input_core.gds: layout/input_core.tcl layout/extblock.py
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/input_core.tcl </dev/null
	$(PYTHON) layout/extblock.py $@

layout-picture: build/layout/input_core.gds
	$(PYTHON) layout/picture.py $< doc/input_core_layout.png

# ------------------------------------------------------------------------------
# Records too long for CI
# ------------------------------------------------------------------------------
CROSSINGS := tt,ss_cold_3v0,ff_hot_3v0,tt_wcs,tt_bcs,ss_bcs,ff_wcs
CROSSING_BENCHES := stage startup

crossings: deps layout
	$(SIGNOFF) sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS)
	$(PYTHON) -m garnet.crossings benches/crossings.toml \
		build/signoff/crossings.sim.$(subst $(space),+,$(CROSSING_BENCHES))/spec \
		"$(SIGNOFF) sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS)" doc/crossings.rst
	@echo "crossings recorded in doc/crossings.rst"

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
