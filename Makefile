# jacketed-logic-cells: `make` builds the library, `make test` runs the test suite.
SHELL := /bin/bash
PYTHON ?= python3
VENV := .venv
JLC := $(VENV)/bin/jlc
NPROC := $(shell nproc)
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
REFERENCE := ../shared/reference

.PHONY: all venv views signoff array char report matching hardening faults chapter block cml reference check test unmet release clean bench char-accuracy

# Everything: views, every cell through its sign-off spine, the abutment array, the report.
all: venv reference
	$(JLC) all

venv: $(VENV)/.stamp
# --clear: a venv left half-made by a failed run is made again, not reused.  The venv's
# pip is the one its Python ships (ensurepip), not upgraded from the network: the same
# pip on every host with that Python.  PYTHON may be a pyenv shim: .ci/run passes the
# interpreter's real path (the venv is the same either way).
$(VENV)/.stamp: pyproject.toml
	$(PYTHON) -m venv --clear $(VENV)
	$(VENV)/bin/python -m pip install -q -e '.[test]'
	touch $@

views: venv
	$(JLC) views
signoff: venv
	$(JLC) signoff
array: venv
	$(JLC) array
char: venv
	$(JLC) char
report: venv
	$(JLC) report

# Core-seconds per timing table: the characterizer beside a plain-batch floor, one process.
bench: venv
	$(JLC) bench

# The Liberty against a fine-step reference that shares no code with the characterizer, at a
# fixed list of table points: reports/char_accuracy.md.
char-accuracy: venv
	$(JLC) char-accuracy

# 8-stage chains of each clock buffer beside the kit's buf_N (DCD, highest rate): reports/matching.md
matching: venv
	$(JLC) matching

# The textbook chapter's NOR2 activity and short-circuit energy on our cells: reports/chapter.md
chapter: venv
	$(JLC) chapter

# Critical charge of every node, ours beside the kit's; the CML latch pair spacing: reports/hardening.md
hardening: venv
	$(JLC) hardening

# A routed block of every row cell: OpenSTA, OpenROAD on our rows, merged GDS with kit DRC
# and deep LVS, the same block on the kit's cells; writes reports/block.md.
block: venv
	$(JLC) block

# The CML blocks: sign-off and extracted function, LEF/Verilog, reports/cml.md and datasheets.
cml: venv
	$(JLC) cml-draw && $(JLC) cml-views && $(JLC) cml-report

# The views against the cells: LEF/Verilog/CDL/Liberty current, LEF pins on their GDS shapes,
# a fixed list of arcs (src/jlc/char/resim_arcs.txt) re-simulated within 10 %, every arc present,
# OpenSTA reads the Liberty clean.
check: venv
	$(VENV)/bin/python -m pytest -n $(NPROC) -v -rP tests/test_06_liberty.py tests/test_07_lef.py \
	  tests/test_00_template.py::test_committed_views_are_current

# The reference documents, copied as they are (never retyped).
reference:
	@if [ -d $(REFERENCE) ]; then mkdir -p docs/reference && cp $(REFERENCE)/* docs/reference/; \
	else echo "no $(REFERENCE): keeping docs/reference as committed"; fi

# The suite draws the cells itself (tests/conftest.py) and runs every check in parallel; then
# the planted faults as one table (each is a test of tests/test_20_faults.py too).
test: venv
	$(VENV)/bin/python -m pytest -n $(NPROC) -v --durations=10
	$(JLC) faults

# Planted faults and damaged copies, each through the check that must catch it: one table,
# exit 1 if one is missed; reports/kit_xor.md (no cell of ours equals a kit cell).
faults: venv
	$(JLC) faults

# The figures that miss their stated target (from the committed reports and views), then the
# deliverables not built (src/jlc/deliverables.py).
unmet: venv
	$(JLC) unmet

# Tag a release: refused while the unmet list holds a row (it says which).
release: venv
	@if [ -z "$(VERSION)" ]; then echo "usage: make release VERSION=x.y.z"; exit 2; fi
	$(JLC) release $(VERSION)

clean:
	rm -rf build
