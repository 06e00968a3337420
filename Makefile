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

.PHONY: setup build gmid layout test unit signoff crossings levels mismatch sine plots decimator clean

# ---------------------------------------------------------------- set-up
setup:
	command -v make >/dev/null || (apt-get update && apt-get install -y make)
	command -v ngspice >/dev/null || (apt-get update && apt-get install -y ngspice)
	command -v magic >/dev/null || (apt-get update && apt-get install -y magic)
	command -v $(KLAYOUT) >/dev/null || (apt-get update && apt-get install -y klayout)
	command -v iverilog >/dev/null || (apt-get update && apt-get install -y iverilog)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy pytest
	@# OpenROAD, Yosys and the flow scripts come with the kit and have no package.
	@for tool in openroad yosys; do \
	    command -v $$tool >/dev/null || { echo "$$tool not found; the decimator flow needs it" >&2; exit 1; }; done
	@test -f "$(FLOW_HOME)/Makefile" || { echo "FLOW_HOME holds no OpenROAD-flow-scripts" >&2; exit 1; }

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

# ---------------------------------------------------------------- runs outside CI
# Each prints its figures and leaves its runs in build/signoff; the results
# are recorded in the datasheet.
CROSSINGS := ss_hot_low,ff_hot_low,ff_cold_high,ss_passive_low,ff_passive_high
JOBS      ?= 4

crossings: layout
	@for bench in ota1_ac ota2_ac integrator1_settling integrator1_pole integrator1_offset integrator1_resonator \
	              comparator_decision phase_timing; do \
	    $(SIGNOFF) sim benches/crossings.toml $$bench --corner $(CROSSINGS) -j $(JOBS) \
	        --out build/signoff/crossings.$$bench || exit 1; done
	$(SIGNOFF) sim benches/crossings.toml bias_startup --corner $(CROSSINGS) -j $(JOBS) \
	    --at ramp_us=1,1000 --out build/signoff/crossings.bias_startup
	$(SIGNOFF) sim benches/crossings.toml integrator1_noise --corner tt,ss,ff -j $(JOBS) \
	    --out build/signoff/crossings.integrator1_noise

# the function levels and eight between them, at tt
LEVELS := -0.6,-0.5,-0.4,-0.25,-0.15,-0.05,0.05,0.15,0.25,0.35,0.45,0.5,0.6

levels: layout
	$(SIGNOFF) sim signoff/modulator.toml modulator_dc --corner tt --at level=$(LEVELS) -j $(JOBS) \
	    --out build/signoff/levels

# the transistor modulator and the model on a coherent sine record at tt, at
# four phases of the sine; each transistor run takes over two CPU hours
SINE_PHASES := 0,90,180,270
sine: layout
	$(SIGNOFF) sim signoff/modulator.toml modulator_sine --corner tt --at phase=$(SINE_PHASES) -j $(JOBS) \
	    --out build/signoff/sine
	$(SIGNOFF) sim signoff/modulator.toml model_record --corner tt --at phase=$(SINE_PHASES) -j $(JOBS) \
	    --out build/signoff/record
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	$(PYTHON) tools/sine_record.py
	$(PYTHON) tools/integrator_fit.py

mismatch: layout
	$(SIGNOFF) sim signoff/modulator.toml modulator_dc --corner tt --at level=0.5 --samples 10 \
	    -j $(JOBS) --out build/signoff/mismatch
	$(SIGNOFF) sim signoff/modulator.toml mismatch_draws --corner tt --samples 3 -j $(JOBS) \
	    --out build/signoff/mismatch_draws

# ---------------------------------------------------------------- decimator
# the testbench and the flow, as signoff runs them
SD2_MODEL ?= model/sd2_model.sv

decimator:
	SD2_MODEL=$(SD2_MODEL) bash tb/decimator_bench.sh
	bash flow/run_flow.sh

# ---------------------------------------------------------------- datasheet plots
# needs matplotlib and a finished sign-off run
plots: layout
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	$(PYTHON) tools/plot_datasheet.py
	$(KLAYOUT) -zz -r tools/plot_layout.py -rd gds=build/layout/integrator1.gds -rd png=doc/plots/integrator1_layout.png

clean:
	rm -rf build
