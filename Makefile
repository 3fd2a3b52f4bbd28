# ------------------------------------------------------------------------------
# Makefile    simulation, tests and sign-off of garnet-rail
# ------------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS := tt ss_hot ss_cold ff_cold ff_hot
RECORDS := doc/records
COMMIT  := $(shell git rev-parse --short HEAD 2>/dev/null)$(shell git diff --quiet HEAD 2>/dev/null || echo ' with uncommitted changes')

export PDK_ROOT ?= /opt/pdk

empty :=
space := $(empty) $(empty)
comma := ,

.PHONY: all sim check deps test signoff pending crossings cmstep offset-histogram well-record model model-run model-hd3-sweep biquad-im3-sweep fault-model clean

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
sim: deps layout
	$(SIGNOFF) sim signoff/garnet_rail.toml stage --corner tt
	$(SIGNOFF) sim signoff/garnet_rail.toml hd3 --corner tt

# ------------------------------------------------------------------------------
# Recorded runs
# ------------------------------------------------------------------------------
# No row uses the cmstep bench, so signoff run leaves it out. One run takes
# every corner, and each corner's figures are read from its own log. A log
# with an error line or a transient op makes its corner void, which fails the
# target after the record is written.
CMSTEP_CORNERS := $(subst $(space),$(comma),$(CORNERS))
CMSTEP_LOGS    := build/signoff/garnet_rail.sim.cmstep/spec/cmstep

cmstep: deps layout
	@mkdir -p build $(RECORDS)
	@command="$(SIGNOFF) sim signoff/garnet_rail.toml cmstep --corner $(CMSTEP_CORNERS)"; \
	status=0; $$command > build/cmstep_run.txt 2>&1 || status=$$?; \
	{ echo "VOCM step of 20 mV in the inverting unity-gain stage, per input CM,"; \
	  echo "each run from a supply ramp, extracted input_core, other blocks schematic:"; \
	  echo "vicm, settled input CM, output CM step (mV), overshoot (%), settling to 1 % (ns)"; \
	  echo; echo "\$$ $$command"; \
	  grep '^Not a sign-off' build/cmstep_run.txt; \
	  [ $$status -eq 0 ] || echo "VOID: the run ended with status $$status"; \
	  for corner in $(CORNERS); do \
		log=$(CMSTEP_LOGS)/$$corner/run.log; \
		echo; echo "corner $$corner"; \
		if [ ! -f $$log ]; then echo "VOID: no log"; continue; fi; \
		if grep -q -i -E '^error|transient op' $$log; then \
			echo "VOID: the log holds errors or transient operating points"; \
			grep -i -E '^error' $$log; \
		fi; \
		awk '/Transient op started/ { fallback = 1 } \
		     /^[0-9.]+( [-0-9.e+]+){4}$$/ { print $$0 (fallback ? "  (transient op)" : ""); fallback = 0 }' $$log; \
		grep -E '^(overshoot_pct|settle_ns) = ' $$log || echo "VOID: no figures"; \
	  done; } > build/cm_step.txt
	@mv build/cm_step.txt $(RECORDS)/cm_step.txt
	@cat $(RECORDS)/cm_step.txt
	@! grep -q '^VOID' $(RECORDS)/cm_step.txt || { echo "cmstep: some corners are void"; exit 1; }

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------
check: layout model test signoff pending

test: deps layout model
	$(PYTHON) -m pytest -q tests

# The configurations run side by side, each with its own log, which is
# printed whole once every run has ended.
signoff: deps layout model
	@mkdir -p build
	@rm -f build/signoff_times.txt build/signoff_*.status
	@for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		{ start=$$(date +%s); status=0; \
		  $(SIGNOFF) run $$config > build/signoff_$$name.log 2>&1 || status=$$?; \
		  echo "$$config: signoff run took $$(( $$(date +%s) - start )) s, status $$status" >> build/signoff_times.txt; \
		  echo $$status > build/signoff_$$name.status; } & \
	done; wait
	@failed=0; \
	for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		cat build/signoff_$$name.log; \
		status=$$(cat build/signoff_$$name.status 2>/dev/null || echo missing); \
		[ "$$status" = 0 ] || { echo "$$config: signoff run ended with status $$status"; failed=1; }; \
	done; \
	cat build/signoff_times.txt; \
	$(PYTHON) -m garnet.runlogs build/signoff || failed=1; \
	exit $$failed

# ------------------------------------------------------------------------------
# Verilog-A model
# ------------------------------------------------------------------------------
model: build/garnet_rail.osdi

build/garnet_rail.osdi: model/garnet_rail.va
	@mkdir -p build
	@command -v openvaf >/dev/null || { echo "openvaf not found"; exit 1; }
	openvaf $< -o $@

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: layout layout-picture

layout: deps build/layout/input_core.gds

build/layout/input_core.gds: layout/input_core.tcl layout/rows.tcl layout/extblock.py
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/input_core.tcl </dev/null
	$(PYTHON) layout/extblock.py $@

layout-picture: build/layout/input_core.gds
	$(PYTHON) layout/picture.py $< doc/input_core_layout.png

# ------------------------------------------------------------------------------
# Records too long for CI
# ------------------------------------------------------------------------------
CROSSINGS := tt,ss_cold_3v0,ff_hot_3v0,tt_wcs,tt_bcs,ss_bcs,ff_wcs
CROSSING_BENCHES := stage startup fold core_gm ac

# The record is written whether or not a row was missed, and the target then
# fails with the run's own status.
crossings: deps layout
	@status=0; \
	$(SIGNOFF) sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) || status=$$?; \
	$(PYTHON) -m garnet.crossings benches/crossings.toml \
		build/signoff/crossings.sim.$(subst $(space),+,$(CROSSING_BENCHES))/spec \
		"$(SIGNOFF) sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS)" doc/crossings.rst && \
	echo "crossings recorded in doc/crossings.rst"; \
	exit $$status

# 300 mismatch samples of the trim bench at tt. The record is written whether
# or not a sample failed, and the target then fails.
OFFSET_COMMAND := $(SIGNOFF) sim signoff/garnet_rail.toml trim --corner tt --samples 300

offset-histogram: deps layout
	@mkdir -p $(RECORDS)
	@status=0; \
	$(OFFSET_COMMAND) > build/offset_run.txt 2>&1 || status=$$?; \
	$(PYTHON) -m garnet.offset_record build/signoff/garnet_rail.sim.trim/spec/trim \
		"make offset-histogram at $(COMMIT): $(OFFSET_COMMAND)" $(RECORDS)/untrimmed_offset.txt || status=1; \
	echo "offset record in $(RECORDS)/untrimmed_offset.txt"; \
	exit $$status

# The P pair's n-well junction, which the kit's Magic extraction leaves out,
# added at tp in copies of the ac, cmloop and core_bw decks at the fast
# corners. The record is written whatever happens, and the target then fails
# if any run was void.
well-record: deps layout
	@mkdir -p $(RECORDS)
	$(PYTHON) benches/well_record.py "make well-record at $(COMMIT)" $(RECORDS)/well_junction.txt

# The model records take their parameters from one model bench run at tt,
# whose folder also holds the kit header. Each record is written with its void
# lines whatever happens, and the target then fails if any were void.
MODEL_COMMAND := $(SIGNOFF) sim signoff/garnet_rail.toml model --corner tt
MODEL_RUN     := build/signoff/garnet_rail.sim.model/spec/model/tt

model-run: deps layout model
	$(MODEL_COMMAND)

model-hd3-sweep: model-run
	@mkdir -p $(RECORDS)
	$(PYTHON) benches/model_records.py hd3 $(MODEL_RUN) \
		"make model-hd3-sweep at $(COMMIT): $(MODEL_COMMAND), then benches/model_records.py hd3 on its tt folder" $(RECORDS)/model_hd3_sweep.txt; \
	status=$$?; echo "model HD3 record in $(RECORDS)/model_hd3_sweep.txt"; exit $$status

biquad-im3-sweep: model-run
	@mkdir -p $(RECORDS)
	$(PYTHON) benches/model_records.py im3 $(MODEL_RUN) \
		"make biquad-im3-sweep at $(COMMIT): $(MODEL_COMMAND), then benches/model_records.py im3 on its tt folder" $(RECORDS)/biquad_im3_sweep.txt; \
	status=$$?; echo "biquad IM3 record in $(RECORDS)/biquad_im3_sweep.txt"; exit $$status

# The replica ratio fault applied to a copy of the committed files, whose model
# bench run is set beside the design's.
FAULT_PATCH := tests/faults/replica_ratio_hundredth.patch
FAULT_COPY  := build/fault_copy

fault-model: model-run
	rm -rf $(FAULT_COPY)
	mkdir -p $(FAULT_COPY)
	git archive HEAD | tar -x -C $(FAULT_COPY)
	@command -v patch >/dev/null || { echo "patch not found"; exit 1; }
	patch -p1 -d $(FAULT_COPY) < $(FAULT_PATCH)
	$(MAKE) -C $(FAULT_COPY) layout model
	@# A row that the fault makes the copy miss ends its run with an error, so
	@# the status is left to the record, which fails on a run that did not finish.
	-cd $(FAULT_COPY) && $(MODEL_COMMAND)
	$(PYTHON) benches/model_records.py fault $(MODEL_RUN) $(FAULT_COPY)/$(MODEL_RUN) \
		"make fault-model at $(COMMIT): $(MODEL_COMMAND) on the design and on a copy patched with $(FAULT_PATCH)" \
		$(RECORDS)/fault_model.txt

# ------------------------------------------------------------------------------
# Datasheet
# ------------------------------------------------------------------------------
# RUN is the folder that signoff run left, and LABEL names the design that it
# ran (a commit), which every table and caption of the datasheet repeats.
RUN   ?= build/signoff
LABEL ?=

.PHONY: datasheet plots

datasheet:
	@[ -n "$(LABEL)" ] || { echo "datasheet: give LABEL, the commit or run label of the run in $(RUN)"; exit 1; }
	$(PYTHON) -m garnet.datasheet --run "$(LABEL)" \
		signoff/garnet_rail.toml $(RUN)/garnet_rail/spec \
		signoff/input_core.toml $(RUN)/input_core/spec doc/datasheet.rst

plots:
	@[ -n "$(LABEL)" ] || { echo "plots: give LABEL, the commit or run label of the run in $(RUN)"; exit 1; }
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet matplotlib
	$(PYTHON) -m garnet.plots --run "$(LABEL)" --model-record $(RECORDS)/model_hd3_sweep.txt \
		$(RUN)/garnet_rail/spec doc/plots doc/datasheet.rst

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
