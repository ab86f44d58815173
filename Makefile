# jacketed-logic-cells: `make` builds the library, `make test` runs the test suite.
SHELL := /bin/bash
PYTHON ?= python3
VENV := .venv
JLC := $(VENV)/bin/jlc
NPROC := $(shell nproc)
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
REFERENCE := ../shared/reference

.PHONY: all venv views signoff array report reference test clean

# Everything: views, every cell through its sign-off spine, the abutment array, the report.
all: venv reference
	$(JLC) all

venv: $(VENV)/.stamp
$(VENV)/.stamp: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q --upgrade pip
	$(VENV)/bin/pip install -q -e '.[test]'
	touch $@

views: venv
	$(JLC) views
signoff: venv
	$(JLC) signoff
array: venv
	$(JLC) array
report: venv
	$(JLC) report

# The reference documents, copied as they are (never retyped).
reference:
	@if [ -d $(REFERENCE) ]; then mkdir -p docs/reference && cp $(REFERENCE)/* docs/reference/; \
	else echo "no $(REFERENCE): keeping docs/reference as committed"; fi

# The suite draws the cells itself (tests/conftest.py) and runs every check in parallel.
test: venv
	$(VENV)/bin/python -m pytest -n $(NPROC) -v --durations=10

clean:
	rm -rf build
