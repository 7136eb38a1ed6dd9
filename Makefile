PYTHON_BASE ?= /usr/bin/python3
VENV := .venv
PYTHON := $(VENV)/bin/python
JOBS ?= $(shell nproc)
CELLS := ota1 dac1

.PHONY: all setup gmid build gds extract views test pytest rings coupling signoff clean

all: extract

setup: $(VENV)/.installed

# An existing venv is kept, because venv run over one made by another interpreter
# leaves a broken mix of both. One whose interpreter no longer starts is made anew.
$(VENV)/.installed: pyproject.toml
	$(PYTHON) -c '' 2>/dev/null || $(PYTHON_BASE) -m venv --clear $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e '.[test]'
	touch $@

gmid: setup
	$(PYTHON) -m nisqal.gmid build --workers $(JOBS)

build: gmid
	$(PYTHON) -m nisqal.cli build --workers $(JOBS)

gds: build
	$(foreach cell,$(CELLS),$(PYTHON) -m nisqal.layout gds $(cell) &&) true

# flat netlists with merged fingers, one Magic run per cell, which signoff simulates
extract: gds
	$(foreach cell,$(CELLS),$(PYTHON) -m nisqal.extract $(cell) &&) true

# the committed views; signoff's rebuilt check compares them with the fresh ones in build/design
views: build
	cp build/design/spice/*.spice design/spice/
	cp build/design/tcl/*.tcl design/tcl/
	cp build/design/reports/*.rst design/reports/
	cp build/design/benches/*.sp benches/

test: extract
	$(MAKE) -k pytest rings coupling signoff

pytest: setup
	$(PYTHON) -m pytest -q

# the project's own layout rule: every device group inside a closed guard ring, on the GDS that
# make test has just built; run alone, a missing GDS fails the check
rings:
	$(PYTHON) -m nisqal.checks.guard_ring $(foreach cell,$(CELLS),build/gds/$(cell).gds)

# the project's coupling limit: the capacitance from the lines that switch into each output and bias
# net, on the netlists that make test has just extracted; run alone, a missing netlist fails the check
coupling:
	$(PYTHON) -m nisqal.checks.coupling $(CELLS) --netlists build/extracted/own

signoff:
	signoff run signoff/qdsm.toml

clean:
	rm -rf build
