COSIM := build/cosim/seg_ctrl_cosim.so
RTL := rtl/seg_ctrl.sv rtl/seg_ctrl_cosim.v
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all cosim layout layout-png tables test run-tt logic flow tolerance check clean

all: cosim layout

cosim: $(COSIM)

# vlnggen names the library after the first .v file
$(COSIM): $(RTL)
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen -- --top-module seg_ctrl_cosim -Wno-fatal $(abspath rtl/seg_ctrl_cosim.v) $(abspath rtl/seg_ctrl.sv)
	test -f $(COSIM)

# the whole-circuit decks take Magic's netlists with parallel fingers merged, so each device is
# evaluated once; each drawn block's own configuration extracts it, because signoff/draseg.toml
# names the merged netlists
PEX_CELLS := pwm_comparator nonoverlap seg_driver

layout:
	python3 layout/core.py
	for cell in $(PEX_CELLS); do \
	  signoff extract signoff/$$cell.toml $$cell && \
	  python3 layout/merge_fingers.py build/extracted/$$cell.spice build/pex/$$cell.spice || exit 1; \
	done

# doc/core_layout.png, committed; needs the klayout module from PyPI
layout-png: layout
	python3 tools/layout_png.py

tables:
	python3 tools/gmid_tables.py

test: all
	python3 -m pytest -q tests

run-tt: all
	signoff sim signoff/draseg.toml eff_2mw --corner tt --out build/run-tt

# the controller's testbench and reset test, and its stock OpenROAD flow
logic:
	SIGNOFF_DIR=build/logic python3 tb/logic.py

flow:
	SIGNOFF_DIR=build/flow python3 flow/flow.py

# solver options of the whole-circuit decks against a run at reltol 1e-4, outside CI
tolerance: all
	python3 tools/tolerance.py -j 5

# One job a core: every command bench runs its decks one at a time, so a job is one ngspice run.
# signoff starts the benches in the order in which the rows first name them, the locked rows first, so
# eff_20mw and eff_2mw start at once and loss_0p2mw, the longest, as soon as the first of them ends.
JOBS ?= $(shell nproc)

# signoff exits 0 on PASS and OPEN, non-zero on FAIL and ERROR
check: test
	status=0; for config in $(CONFIGS); do signoff run $$config -j $(JOBS) || status=1; done; exit $$status

clean:
	rm -rf build

# the short benches at the crossings, run once outside CI
.PHONY: crossings
crossings:
	signoff run crossings/draseg_crossings.toml -j 2 --out build/crossings

# the long automatic record from 20 mW down to 0.2 mW at tt and ss_cold, run once outside CI
.PHONY: step-down
step-down: all
	signoff run records/step_down.toml -j 2 --out build/step_down

# doc/efficiency.png, committed, from the spec folder of a signoff out folder that ran the model
# and the efficiency benches at every corner, e.g. make plots SPEC=build/signoff/draseg.run/spec
.PHONY: plots
plots:
	python3 tools/datasheet_plots.py $(SPEC)
