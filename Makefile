# BEGLO: make test (the test command), make signoff (the sign-off run), make cosim, make plots.
SHELL := /bin/bash
PYTHON ?= python3

.PHONY: test pytest signoff plots clean deps

# The README's test command: the Python tests and the logic bench.
test: pytest logic-bench

# The Python packages of requirements.txt, installed where one is missing (a fresh machine).
deps:
	@$(PYTHON) -c "import numpy, scipy, matplotlib, pytest" 2>/dev/null || \
	  $(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

pytest: deps
	$(PYTHON) -m pytest -q tests

# The project's sign-off; its last line is the verdict (only SIGNOFF PASS is signed off).
signoff: deps
	signoff run -j 8 signoff/beglo.toml

# The lock transient plot from a loop bench run folder (transistors beside the model), e.g.
#   make plots LOOP_RUN=build/signoff/beglo/spec/loop/tt RUN_NAME="signoff run of commit X, tt"
LOOP_RUN ?= build/signoff/beglo/spec/loop/tt
RUN_NAME ?= loop bench run in $(LOOP_RUN)
PLOT ?= plots/lock_tt.png
plots: deps
	$(PYTHON) model/plot_loop.py $(LOOP_RUN) $(PLOT) "$(RUN_NAME)" 30

clean:
	rm -rf build

include rtl/rtl.mk
