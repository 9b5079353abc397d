# BEGLO: make test (the test command), make signoff (the sign-off run), make cosim, make va, make plots,
# make flow (the logic's OpenROAD flow).
SHELL := /bin/bash
PYTHON ?= python3

.PHONY: test pytest signoff plots clean deps

# The README's test command: the Python tests, the logic bench and the Icarus reset test.
test: pytest logic-bench reset-test

# The Python packages of requirements.txt, installed where one is missing (a fresh machine).
deps:
	@$(PYTHON) -c "import numpy, scipy, matplotlib, pytest" 2>/dev/null || \
	  $(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

pytest: deps va
	$(PYTHON) -m pytest -q tests

# The project's sign-off; its last line is the verdict (only SIGNOFF PASS is signed off).
signoff: deps
	signoff run -j 8 signoff/beglo.toml

# The lock transient plot from a tloop or loop bench run folder, beside the model's run, e.g.
#   make plots BENCH=tloop LOOP_RUN=build/signoff/beglo/spec/tloop/tt RUN_NAME="sign-off run of commit X, tt"
BENCH ?= tloop
LOOP_RUN ?= build/signoff/beglo/spec/$(BENCH)/tt
RUN_NAME ?= $(BENCH) bench run in $(LOOP_RUN)
PLOT ?= plots/lock_$(BENCH)_tt.png
plots: deps
	$(PYTHON) model/plot_loop.py $(LOOP_RUN) $(PLOT) "$(RUN_NAME)" --bench $(BENCH)

# The detector's reset sweep with the model's fb at the loop deck's numerics, the five corners in turn
# (CORNER=x for one), e.g.  make reset-sweep CORNER=ff_cold
.PHONY: reset-sweep
reset-sweep: deps va
	@fail=0; for c in $(or $(CORNER),tt ss_hot ss_cold ff_cold ff_hot); do \
	  $(PYTHON) model/reset_sweep.py --corner $$c --dir build/reset_sweep/$$c || fail=1; \
	done; exit $$fail

# The logic's OpenROAD flow (asap7) and its figures (bench flow); FLOW_CORES=3 make flow on a shared
# machine. The routed picture: make flow-png after it.
.PHONY: flow flow-png
flow:
	bash flow/run.sh

flow-png:
	$${PYTHON_EXE:?PYTHON_EXE (Python with klayout) is not set} flow/routed_png.py \
	  build/flow/orfs/results/asap7/beglo_ctrl/base/6_final.gds doc/flow_routed.png

clean:
	rm -rf build

include rtl/rtl.mk
include model/model.mk
