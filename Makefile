# ============================================================================
# Makefile -- set-up, tables, tests and sign-off of swap-sigma
# ============================================================================
PYTHON  ?= python3
SIGNOFF ?= signoff
KLAYOUT ?= klayout
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAGIC   := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# leaves first; integrator1 places them
LAYOUT_CELLS := ota1 p2d_sampler integrator1_feedback integrator1

.PHONY: setup build gmid layout test unit signoff plots clean

# ---------------------------------------------------------------- set-up
setup:
	command -v make >/dev/null || (apt-get update && apt-get install -y make)
	command -v ngspice >/dev/null || (apt-get update && apt-get install -y ngspice)
	command -v magic >/dev/null || (apt-get update && apt-get install -y magic)
	command -v $(KLAYOUT) >/dev/null || (apt-get update && apt-get install -y klayout)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy pytest

# ---------------------------------------------------------------- build
build: gmid layout

gmid:
	$(PYTHON) tools/gmid.py --out build/gmid

# Magic keeps going after a Tcl error in batch mode, so each cell's GDS is
# removed first and must be written again.
layout:
	@mkdir -p build/layout
	@for cell in $(LAYOUT_CELLS); do \
	    rm -f build/layout/$$cell.gds; \
	    $(MAGIC) layout/$$cell.tcl </dev/null >build/layout/$$cell.log 2>&1; \
	    if [ ! -s build/layout/$$cell.gds ] || grep -q "^Error" build/layout/$$cell.log; then \
	        echo "layout of $$cell failed; see build/layout/$$cell.log" >&2; exit 1; fi; \
	    echo "layout $$cell: build/layout/$$cell.gds"; \
	done

# ---------------------------------------------------------------- tests and sign-off
test: unit build signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done
	@echo "---- signoff/pending"
	@cat signoff/pending

# ---------------------------------------------------------------- datasheet plots
# needs matplotlib and a finished sign-off run
plots: layout
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	$(PYTHON) tools/plot_datasheet.py
	$(KLAYOUT) -zz -r tools/plot_layout.py -rd gds=build/layout/integrator1.gds -rd png=doc/plots/integrator1_layout.png

clean:
	rm -rf build
