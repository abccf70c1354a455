# ----------------------------------------------------------------------------
# Makefile  build rules for baritone-filter
# ----------------------------------------------------------------------------

PDK_ROOT    ?= /opt/pdk
XSCHEMRC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON      ?= python3
LEAVES      := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS    := $(LEAVES:%=build/xschem/%.spice)
CONFIGS     := $(wildcard signoff/*.toml)

.PHONY: all netlists layout extract ladder-check test pytest signoff response crossing-runs sweeps datasheet-plots fullscale-check clean

all: netlists layout extract ctrl model

# ----------------------------------------------------------------------------
# Leaf netlists from xschem
# ----------------------------------------------------------------------------

netlists: $(NETLISTS)

# xschem exits 1 without a netlist when HOME has no .xschem folder.
build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym)
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set undo_type memory; set top_is_subckt 1; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem' \
	    -o $(CURDIR)/build/xschem --netlist_filename $*.spice $<
	@test -s $@

# ----------------------------------------------------------------------------
# Core layout
# ----------------------------------------------------------------------------

KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
PYTHON_EXE   ?= python3
CORE_GDS     := build/gds/opamp.gds build/gds/cmfb.gds

layout: $(CORE_GDS)

$(CORE_GDS) &: layout/core.py
	@mkdir -p build/gds
	KLAYOUT_PATH=$(KLAYOUT_PATH) $(PYTHON_EXE) layout/core.py build/gds

# ----------------------------------------------------------------------------
# Core extraction, parallel fingers merged
# ----------------------------------------------------------------------------

EXTRACTED := build/extracted_core/opamp.spice build/extracted_core/cmfb.spice

extract: $(EXTRACTED)

build/extracted_core/%.spice: build/gds/%.gds build/xschem/%.spice scripts/extract_core.py scripts/extract_core.tcl
	@mkdir -p build/extracted_core
	PDK_ROOT=$(PDK_ROOT) $(PYTHON_EXE) scripts/extract_core.py $* --gds build/gds/$*.gds \
	    --schematic build/xschem/$*.spice --out $@

# ----------------------------------------------------------------------------
# Control logic
# ----------------------------------------------------------------------------

include rtl/rtl.mk

# ----------------------------------------------------------------------------
# Filter model
# ----------------------------------------------------------------------------

include model/model.mk

# ----------------------------------------------------------------------------
# Ladder capacitors
# ----------------------------------------------------------------------------

ladder-check:
	$(PYTHON) scripts/ladder_design.py --check

# ----------------------------------------------------------------------------
# Main job and tests
# ----------------------------------------------------------------------------

response: all
	signoff sim signoff/baritone.toml response --corner tt

pytest:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

# Every configuration runs, and the target fails if any of them failed.
signoff: all
	@status=0; for config in $(CONFIGS); do \
	    case $$config in *.limits.toml) continue ;; esac; \
	    echo "signoff run $$config"; signoff run $$config || status=1; \
	done; exit $$status

test: all ladder-check pytest signoff

# Outside CI. The table records every row, failures included, and the run's
# verdict does not stop the target.
crossing-runs: all
	-signoff run signoff/extra/crossing_runs.toml
	$(PYTHON) scripts/crossing_table.py

# Outside CI. The long sweeps run the model with the parameters that the
# model bench of a whole sign-off run (RUN_DIR, named RUN_NAME) took at each
# corner, and read that run's fullscale record, its longest transistor record
# at tt. The record keeps failures, and the target fails after writing it.
# The datasheet's plots come from the same run and the sweeps.
RUN_DIR       ?= build/signoff/baritone
RUN_NAME      ?= signoff run of the working tree
SWEEP_CORNERS := tt ss_cold ff_hot

sweeps:
	@mkdir -p build/sweeps
	$(PYTHON) scripts/model_sweeps.py \
	    $(foreach corner,$(SWEEP_CORNERS),--corner $(corner)=$(RUN_DIR)/spec/model/$(corner)/model/model_params.svh) \
	    --out build/sweeps --doc doc/sweeps.rst --run "$(RUN_NAME)" \
	    --spectrum $(RUN_DIR) --spectrum-run "$(RUN_NAME)"

# The spectrum may come from a longer record than the sign-off one, such as
# the full-scale check's deck at 1.0 Vrms, over two tone periods.
SPECTRUM_RECORD ?= $(RUN_DIR)/spec/fullscale/tt/fullscale.txt
SPECTRUM_WINDOW ?= 132.8125e-6 1132.8125e-6
SPECTRUM_RUN    ?= $(RUN_NAME)

datasheet-plots: sweeps
	$(PYTHON) scripts/datasheet_plots.py --values $(RUN_DIR)/spec/values.csv \
	    --wakeup $(RUN_DIR)/spec/wakeup/tt/wakeup.txt \
	    --fullscale $(SPECTRUM_RECORD) --fullscale-window $(SPECTRUM_WINDOW) --fullscale-run "$(SPECTRUM_RUN)" \
	    $(foreach corner,$(SWEEP_CORNERS),--sweep $(corner)=build/sweeps/response_$(corner).csv) \
	    --noise $(RUN_DIR)/spec/model/tt/noise_off.txt --run "$(RUN_NAME)" --out doc

# Outside CI. The model bench at each corner gives the input of the model's
# 1% THD level, and the fullscale deck runs there on transistors, about an
# hour of CPU a corner, FULLSCALE_JOBS runs at once. The record keeps
# failures, and the target fails after writing it when a run failed or a
# transistor THD lies above 1%.
FULLSCALE_CORNERS := tt ss_cold
FULLSCALE_JOBS    ?= 2
CHECK_RUN         ?= make fullscale-check at commit $(shell git rev-parse --short HEAD)$(shell git diff --quiet HEAD || echo ' with local changes')

fullscale-check: all
	$(PYTHON) scripts/fullscale_check.py $(foreach corner,$(FULLSCALE_CORNERS),--corner $(corner)) \
	    --jobs $(FULLSCALE_JOBS) --out build/fullscale_check --doc doc/fullscale_check.rst \
	    --run "$(CHECK_RUN)"

clean:
	rm -rf build
