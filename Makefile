# ==============================================================================
# Makefile  Build, test and sign-off targets
# ==============================================================================

SHELL         := bash
.SHELLFLAGS   := -eu -o pipefail -c
.DEFAULT_GOAL := check

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------
BUILD    := build
VENV     := $(BUILD)/venv
PYTHON   ?= $(VENV)/bin/python
JOBS     ?=
CORNER   ?= tt_27c_1v20

CONFIGS  := $(basename $(notdir $(filter-out %.limits.toml,$(wildcard signoff/*.toml))))
CORES    := $(if $(JOBS),-j $(JOBS))

.PHONY: check test rtl layout plots signoff wake nodeset model-defaults crossings crossings-trim datasheet noise clean

# ------------------------------------------------------------------------------
# Full check
# ------------------------------------------------------------------------------
check:
	$(MAKE) --no-print-directory test
	$(MAKE) --no-print-directory signoff

# ------------------------------------------------------------------------------
# Own tests
# ------------------------------------------------------------------------------
# A PYTHON given on the command line is used as it is, without the venv.
test: rtl $(if $(filter $(VENV)/bin/python,$(PYTHON)),$(VENV)/.installed)
	$(PYTHON) -m pytest -q -o cache_dir=$(BUILD)/pytest_cache tests

$(VENV)/.installed: requirements-test.txt
	rm -rf $(VENV)
	python3 -m venv --system-site-packages $(VENV)
	$(VENV)/bin/python -m pip install --quiet --disable-pip-version-check -r requirements-test.txt
	touch $@

# ------------------------------------------------------------------------------
# Control RTL
# ------------------------------------------------------------------------------
# Yosys's abc can hang when TERM is unset and TMPDIR is long, as under CI, so
# synthesis is given /tmp.
rtl:
	mkdir -p $(BUILD)/rtl
	iverilog -g2012 -Wall -o $(BUILD)/rtl/sb_ctrl.vvp rtl/sb_ctrl.sv
	TMPDIR=/tmp yosys -q -l $(BUILD)/rtl/sb_ctrl_synth.log \
	    -p "read_slang rtl/sb_ctrl.sv; synth -top sb_ctrl; check -assert"

# ------------------------------------------------------------------------------
# Drawn core
# ------------------------------------------------------------------------------
# The GDS is built from the script on every call; it takes a second. The
# picture in doc/ is committed, and made again by hand after a change.
layout: $(if $(filter $(VENV)/bin/python,$(PYTHON)),$(VENV)/.installed)
	$(PYTHON) layout/sb_core.py $(BUILD)/layout/sb_core.gds

plots: layout
	$(PYTHON) layout/plot_core.py $(BUILD)/layout/sb_core.gds doc/sb_core_layout.png

# ------------------------------------------------------------------------------
# Sign-off
# ------------------------------------------------------------------------------
# Every configuration is run even after a failure. A run counts only when the
# last line of its output is a PASS or OPEN verdict.
signoff: layout
	@mkdir -p $(BUILD)/logs
	@test -n "$(CONFIGS)" || { echo "no sign-off configuration in signoff/" >&2; exit 1; }
	@failed=""; \
	for name in $(CONFIGS); do \
	    log=$(BUILD)/logs/signoff_$$name.log; \
	    verdict=""; \
	    if signoff run $(CORES) signoff/$$name.toml 2>&1 | tee $$log; then \
	        verdict=$$(tail -n 1 $$log); \
	    fi; \
	    case "$$verdict" in \
	        "SIGNOFF PASS "*|"SIGNOFF OPEN "*) ;; \
	        *) failed="$$failed $$name" ;; \
	    esac; \
	done; \
	echo; \
	echo "signoff/pending"; \
	if [ -f signoff/pending ]; then cat signoff/pending; else echo "(no open rows)"; fi; \
	if [ -n "$$failed" ]; then echo "not signed off:$$failed" >&2; exit 1; fi

wake: layout
	signoff sim $(CORES) signoff/semper_bias.toml wake --corner $(CORNER)

# The operating-point hints come from the slow corner, where Newton is hardest
# to start, with the core's loop nodes at their typical level; from there the
# operating point converges at every locked corner. The slow corner's run at
# 1.32 V tells the nodes that follow the supply from the rest.
NODESET_CORNER  := ss_m40c_1v08
NODESET_TYPICAL := tt_27c_1v20
NODESET_RUNS    := $(BUILD)/signoff/semper_bias.sim.wake/spec/wake
# Only the decks that signoff writes are used: the rows it prints are not
# judged here, so its exit code is not either.
nodeset: layout
	mkdir -p $(BUILD)/logs
	signoff sim signoff/semper_bias.toml wake --corner $(NODESET_CORNER),$(NODESET_TYPICAL) \
	    > $(BUILD)/logs/nodeset_wake.log 2>&1 || true
	python3 tools/semper/nodeset.py \
	    $(NODESET_RUNS)/$(NODESET_CORNER)/run.sp $(NODESET_RUNS)/$(NODESET_CORNER)_vdd_1.32/run.sp \
	    benches/nodeset.inc --typical $(NODESET_RUNS)/$(NODESET_TYPICAL)/run.sp

# ------------------------------------------------------------------------------
# Model defaults
# ------------------------------------------------------------------------------
# The defaults of model/sb_reference.sv come from the model bench at the
# typical corner. Stale defaults fail the row model_shipped, which makes
# signoff exit with 1, so the exit code of the run is not taken. The generator
# stops instead when the run left no parameter file (every run empties its
# folder first). The file names the commit, so the circuit and the benches
# must be committed before the run.
MODEL_CORNER := tt_27c_1v20
MODEL_RUN    := $(BUILD)/signoff/semper_bias.sim.model/spec/model/$(MODEL_CORNER)

model-defaults: layout
	@git diff --quiet HEAD -- cells layout benches tools signoff || \
	    { echo "cells, layout, benches, tools or signoff differ from HEAD: commit them first" >&2; exit 1; }
	mkdir -p $(BUILD)/logs
	signoff sim -j 1 --samples 0 signoff/semper_bias.toml model --corner $(MODEL_CORNER) \
	    2>&1 | tee $(BUILD)/logs/model_defaults.log || true
	python3 tools/semper/model_defaults.py $(MODEL_RUN)/semper_bias_params.svh model/sb_reference.sv \
	    --corner $(MODEL_CORNER) --commit "$$(git rev-parse --short HEAD)"

# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------
# Each block's shortest bench at the process, supply and temperature crossings,
# outside CI; doc/crossings.md keeps the table of the last run. A bench that
# fails at a crossing must not stop the others, so each sim's exit code is
# left to the table, which lists what gave no value. JOBS sets the runs side
# by side of each bench, 2 unless given.
CROSSING_PROCESSES := ss ff sf fs
CROSSING_POINTS    := m40c_1v08 m40c_1v32 85c_1v08 85c_1v32
CROSSINGS          := $(foreach p,$(CROSSING_PROCESSES),$(foreach c,$(CROSSING_POINTS),$(p)_$(c)_typ)) \
                      $(foreach c,$(CROSSING_POINTS),ss_$(c)_bcs ff_$(c)_wcs)
CROSSING_BENCHES   := wake loop psrr startup
# The trim bench runs at 27 C and 1.2 V, so only the process and passives of
# these corners act: tt, the four MOS corners with typical passives, and ss
# and ff with both passive corners.
CROSSING_TRIM      := tt_27c_1v20,ss_m40c_1v08_typ,sf_m40c_1v08_typ,fs_m40c_1v08_typ,ff_m40c_1v08_typ,ss_m40c_1v08,ss_m40c_1v08_bcs,ff_85c_1v32,ff_85c_1v32_wcs
comma              := ,
empty              :=
space              := $(empty) $(empty)

crossings: layout
	mkdir -p $(BUILD)/logs
	for bench in $(CROSSING_BENCHES); do \
	    signoff sim -j $(or $(JOBS),2) --samples 0 crossings/crossings.toml $$bench \
	        --corner $(subst $(space),$(comma),$(strip $(CROSSINGS))) \
	        > $(BUILD)/logs/crossings_$$bench.log 2>&1 || true; \
	done
	signoff sim -j $(or $(JOBS),2) --samples 0 crossings/crossings.toml trim --corner $(CROSSING_TRIM) \
	    > $(BUILD)/logs/crossings_trim.log 2>&1 || true
	python3 tools/semper/crossings.py doc/crossings.md $(BUILD)/logs $(CROSSING_BENCHES) trim

# The trim table alone, about a minute; the other tables stay as they are.
crossings-trim: layout
	mkdir -p $(BUILD)/logs
	signoff sim -j $(or $(JOBS),2) --samples 0 crossings/crossings.toml trim --corner $(CROSSING_TRIM) \
	    > $(BUILD)/logs/crossings_trim.log 2>&1 || true
	python3 tools/semper/crossings.py --keep doc/crossings.md $(BUILD)/logs trim

# ------------------------------------------------------------------------------
# Datasheet
# ------------------------------------------------------------------------------
# The curves and the generated parts of doc/datasheet.md come from the folders
# that `make signoff` leaves. The script stops on a run of another tree;
# DATASHEET_FLAGS can pass --older to draw it anyway, and --bench NAME=DIR to
# read one bench from a `signoff sim` folder.
RUN             ?= $(BUILD)/signoff/semper_bias
CORE_RUN        ?= $(BUILD)/signoff/sb_core
DATASHEET_FLAGS ?=

datasheet: $(if $(filter $(VENV)/bin/python,$(PYTHON)),$(VENV)/.installed)
	$(PYTHON) tools/datasheet.py $(RUN) --core-run $(CORE_RUN) $(DATASHEET_FLAGS)

# Output noise and the rhigh thermal-noise check, outside CI. The datasheet
# quotes their figures by hand, with the commit of the run.
noise: layout
	signoff sim $(CORES) --samples 0 signoff/semper_bias.toml noise --corner $(CORNER)
	signoff sim $(CORES) --samples 0 signoff/semper_bias.toml rhigh_noise --corner $(CORNER)

# ------------------------------------------------------------------------------
# Clean
# ------------------------------------------------------------------------------
clean:
	rm -rf $(BUILD) .pytest_cache
	find tools tests benches -name __pycache__ -type d -prune -exec rm -rf {} +
