# ------------------------------------------------------------------------------
# Makefile    build, simulate and sign off prompt-rail
# ------------------------------------------------------------------------------

KLAYOUT_PY  ?= $(or $(PYTHON_EXE),python3)
CONFIGS     := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIGNOFF_RUNS := $(addprefix signoff-,$(notdir $(basename $(CONFIGS))))
NETLIST     := build/rail_ctrl/rail_ctrl.spice
LAYOUT      := build/layout/bgr_core.gds
RUNS        := build/plots_runs
PLOT_RUNS   := $(addprefix run-,step step_light step_fast loop trim wake psrr)
CURVES      := vout_temperature wake_up load_step light_step release loop_gain supply_rejection vout_code
MODEL_CODES ?=
YIELD_RUNS  := build/yield_runs
YIELD_BENCH := $(addprefix yield-,tt ss ff)
DRAWS       ?= 2000
SEED        ?= 1

.PHONY: all deps netlist layout test sim logic flow plots $(PLOT_RUNS) yield $(YIELD_BENCH) \
        signoff $(SIGNOFF_RUNS) check clean

all: netlist layout

# ------------------------------------------------------------------------------
# Set-up
# ------------------------------------------------------------------------------
# A distribution's python3 is marked externally managed and refuses pip, so the
# packages go into a virtual environment under build/. Its bin folder leads PATH
# in every recipe, because the benches and their post commands call python3.
SYSTEM_PYTHON := $(shell command -v python3)
VENV          := $(abspath build/venv)
PYTHON        := $(VENV)/bin/python3
PACKAGES      := numpy scipy matplotlib pytest
export PATH   := $(VENV)/bin:$(PATH)

deps: $(VENV)/packages.txt

$(VENV)/packages.txt:
	@test -n "$(SYSTEM_PYTHON)" || { echo "error: no python3 on PATH"; exit 1; }
	$(SYSTEM_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check $(PACKAGES)
	$(PYTHON) -m pip freeze > $@

# ------------------------------------------------------------------------------
# Control logic onto the kit's cells
# ------------------------------------------------------------------------------
netlist: $(NETLIST)

$(NETLIST): rtl/rail_ctrl.sv synth/rail_ctrl.ys synth/rail_ctrl.sh synth/gates_to_spice.py
	bash synth/rail_ctrl.sh

# ------------------------------------------------------------------------------
# Drawn bandgap core (GDS in build/, plot in doc/plots/)
# ------------------------------------------------------------------------------
layout: $(LAYOUT)

$(LAYOUT): layout/bgr_core.py
	$(KLAYOUT_PY) layout/bgr_core.py

# ------------------------------------------------------------------------------
# Tests and simulation
# ------------------------------------------------------------------------------
test: deps
	$(PYTHON) -m pytest -q

logic: deps netlist
	$(PYTHON) benches/logic.py

flow: deps
	$(PYTHON) benches/flow.py

sim: deps netlist layout
	signoff sim signoff/prompt_rail.toml top --corner tt
	signoff sim signoff/prompt_rail.toml wake --corner tt
	$(PYTHON) scripts/plot_wake.py build/signoff/prompt_rail.sim.wake build/plots/wake_tt.png

# The commit of the tree that a run folder's runs are made on, recorded before
# they start
define record_commit
@mkdir -p $(1)
@commit=$$(git rev-parse --short HEAD) || exit 1; \
git diff --quiet HEAD -- || commit="$$commit with uncommitted changes"; \
echo "$$commit" > $(1)/commit.txt
endef

# ------------------------------------------------------------------------------
# Datasheet curves (build/plots/, copied into doc/plots/ by hand)
# ------------------------------------------------------------------------------
# Every caption names the commit recorded for the runs. MODEL_CODES adds the
# trim-code plot.
plots: deps netlist layout
	$(call record_commit,$(RUNS))
	$(MAKE) --no-print-directory -j 2 $(PLOT_RUNS)
	rm -f $(foreach curve,$(CURVES),build/plots/$(curve).png build/plots/$(curve).txt)
	$(PYTHON) scripts/plot_datasheet.py build/plots --runs $(RUNS) \
	  $(if $(MODEL_CODES),--model-codes $(MODEL_CODES))

# signoff sim exits 1 when a row is missed, as the 100 ns load steps are, and
# the curve is still wanted. A bench that wrote no waveform fails the plot step.
$(PLOT_RUNS): run-%:
	signoff sim signoff/prompt_rail.toml $* --corner tt -j 1 --samples 0 --out $(RUNS)/$*_tt \
	  || echo "== $*: signoff sim exited $$?, so a row was missed or the bench failed"

# ------------------------------------------------------------------------------
# Trim-yield sweep of the model (build/yield_runs/, not part of check)
# ------------------------------------------------------------------------------
# The model bench runs at 27 C alone, with its core tables over the whole grid
# and its mismatch draws. Its block runs sweep temperature and supply by
# themselves, and the bench temperature only sets its comparison with the
# regulator.
yield: deps netlist layout
	$(call record_commit,$(YIELD_RUNS))
	$(MAKE) --no-print-directory -j 2 $(YIELD_BENCH)
	$(PYTHON) -m prompt_rail.trim_yield \
	  $(foreach corner,tt ss ff,$(corner)=$(YIELD_RUNS)/$(corner)/spec/model/$(corner)_temp_27.0/model_params.json) \
	  --draws $(DRAWS) --seed $(SEED) --jobs 2 > $(YIELD_RUNS)/figures.txt
	@echo "== trim yield of $$(cat $(YIELD_RUNS)/commit.txt), $(DRAWS) draws, seed $(SEED)"
	@cat $(YIELD_RUNS)/figures.txt

$(YIELD_BENCH): yield-%:
	signoff sim signoff/prompt_rail.toml model --corner $* --at temp=27 -D model_tables=grid -j 1 \
	  --out $(YIELD_RUNS)/$*

# The configurations run side by side: the core's and the crossings' runs and
# the regulator's faults keep few cores busy on their own. Each run's output
# is printed whole when it ends, and any run that fails fails the target.
signoff: deps netlist layout
	@$(MAKE) --no-print-directory -j $(words $(CONFIGS)) --output-sync=target $(SIGNOFF_RUNS)

$(SIGNOFF_RUNS): signoff-%:
	@echo "== signoff run signoff/$*.toml"
	@signoff run signoff/$*.toml

check: deps netlist test
	@echo "== open items (signoff/pending)"
	@cat signoff/pending
	@$(MAKE) --no-print-directory signoff

clean:
	rm -rf build
