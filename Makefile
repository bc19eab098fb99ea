PYTHON ?= python3
VENV := .venv
HDL21_VENV := .venv-hdl21
PIP_FLAGS := --no-cache-dir --disable-pip-version-check -q

.PHONY: all setup size netlists gds checks merged signoff test clean

all: setup size netlists gds checks signoff

setup: $(VENV)/.installed $(HDL21_VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install $(PIP_FLAGS) -e ".[test]"
	touch $@

# hdl21 7.0.0 installs on these versions only, and pip's own message on others is misleading
HDL21_PYTHONS := 3.11 3.12

$(HDL21_VENV)/.installed:
	@version=$$($(PYTHON) -c 'import sys; print("%d.%d" % sys.version_info[:2])' 2>/dev/null); \
	case " $(HDL21_PYTHONS) " in *" $$version "*) ;; *) \
		echo "setup: hdl21 7.0.0 needs Python 3.11 or 3.12, and $(PYTHON) is $${version:-not found};" \
			"name one with make PYTHON=python3.12" >&2; \
		exit 1 ;; \
	esac
	$(PYTHON) -m venv $(HDL21_VENV)
	$(HDL21_VENV)/bin/pip install $(PIP_FLAGS) hdl21==7.0.0 sky130-hdl21==7.0.0 klayout
	touch $@

size: setup
	$(VENV)/bin/python -m kasp.sizing blocks/preamp/sizing.toml --json blocks/preamp/sizing.json \
		--report doc/sizing_report.rst

# the benches' words follow the code, as the netlists do
netlists: setup
	PYTHONPATH=$(CURDIR) $(HDL21_VENV)/bin/python -m kasp.build netlist build/netlist
	$(VENV)/bin/python -m kasp.bench_words

gds: setup
	$(VENV)/bin/python -m kasp.build gds build/gds

checks: netlists gds
	$(VENV)/bin/python -m kasp.checks.cells build/gds build/netlist

# the column is signed off on Magic's netlist with like fingers merged, which ngspice sets up far faster
merged: netlists gds
	signoff extract -D merged= signoff/romcol.toml romcol
	mkdir -p build/merged
	$(VENV)/bin/python -m kasp.merge build/extracted/romcol.spice build/merged/romcol.spice

signoff: netlists gds merged
	signoff run signoff/primitives.toml
	signoff run signoff/preamp.toml
	signoff run signoff/romcol.toml

test: setup
	$(VENV)/bin/python -m pytest -q

clean:
	rm -rf build
