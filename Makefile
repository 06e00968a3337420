# ============================================================================
# Makefile -- set-up, tables, tests and sign-off of swap-sigma
# ============================================================================
PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: setup build gmid test unit signoff plots clean

# ---------------------------------------------------------------- set-up
setup:
	command -v make >/dev/null || (apt-get update && apt-get install -y make)
	command -v ngspice >/dev/null || (apt-get update && apt-get install -y ngspice)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy pytest

# ---------------------------------------------------------------- build
build: gmid

gmid:
	$(PYTHON) tools/gmid.py --out build/gmid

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
plots:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	$(PYTHON) tools/plot_datasheet.py

clean:
	rm -rf build
