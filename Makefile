# ------------------------------------------------------------------------------
# Makefile    build, simulate and sign off prompt-rail
# ------------------------------------------------------------------------------

PYTHON     ?= python3
KLAYOUT_PY ?= $(or $(PYTHON_EXE),python3)
CONFIGS    := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
NETLIST    := build/rail_ctrl/rail_ctrl.spice
LAYOUT     := build/layout/bgr_core.gds

.PHONY: all deps netlist layout test sim logic flow signoff check clean

all: netlist layout

# ------------------------------------------------------------------------------
# Set-up
# ------------------------------------------------------------------------------
deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy scipy matplotlib pytest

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

logic: netlist
	$(PYTHON) benches/logic.py

flow:
	$(PYTHON) benches/flow.py

sim: deps netlist layout
	signoff sim signoff/prompt_rail.toml top --corner tt
	signoff sim signoff/prompt_rail.toml wake --corner tt
	$(PYTHON) scripts/plot_wake.py build/signoff/prompt_rail.sim.wake build/plots/wake_tt.png

signoff: netlist layout
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

check: deps netlist test
	@echo "== open items (signoff/pending)"
	@cat signoff/pending
	@$(MAKE) --no-print-directory signoff

clean:
	rm -rf build
