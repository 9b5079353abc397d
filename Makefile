# BEGLO: make test (the test command), make signoff (the sign-off run), make cosim, make plots.
SHELL := /bin/bash
PYTHON ?= python3

.PHONY: test pytest signoff plots clean

# The README's test command: the Python tests and the logic bench.
test: pytest logic-bench

pytest:
	$(PYTHON) -m pytest -q tests

# The project's sign-off; its last line is the verdict (only SIGNOFF PASS is signed off).
signoff:
	signoff run -j 12 signoff/beglo.toml

clean:
	rm -rf build

include rtl/rtl.mk
