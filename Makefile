PYTHON ?= python3
VENV := .venv
HDL21_VENV := .venv-hdl21
PIP_FLAGS := --no-cache-dir --disable-pip-version-check -q

.PHONY: all setup size netlists gds checks signoff test clean

all: setup size netlists gds checks signoff

setup: $(VENV)/.installed $(HDL21_VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install $(PIP_FLAGS) -e ".[test]"
	touch $@

$(HDL21_VENV)/.installed:
	$(PYTHON) -m venv $(HDL21_VENV)
	$(HDL21_VENV)/bin/pip install $(PIP_FLAGS) hdl21==7.0.0 sky130-hdl21==7.0.0 klayout
	touch $@

size: setup
	$(VENV)/bin/python -m kasp.sizing blocks/preamp/sizing.toml --json blocks/preamp/sizing.json \
		--report doc/sizing_report.rst

netlists: setup
	PYTHONPATH=$(CURDIR) $(HDL21_VENV)/bin/python -m kasp.build netlist build/netlist

gds: setup
	$(VENV)/bin/python -m kasp.build gds build/gds

checks: netlists gds
	$(VENV)/bin/python -m kasp.checks.cells build/gds build/netlist

signoff: netlists gds
	signoff run signoff/primitives.toml
	signoff run signoff/preamp.toml

test: setup
	$(VENV)/bin/python -m pytest -q

clean:
	rm -rf build
