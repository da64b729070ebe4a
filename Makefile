PYTHON ?= python3.11
VENV := .venv
PY := $(VENV)/bin/python
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DESIGN := designs/cpldo.toml

NETLISTS := build/netlist/cpldo_pass.spice
LAYOUTS := build/gds/cpldo_pass.gds

.PHONY: all venv netlist layout build signoff compare test clean

all: signoff

venv: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

netlist: $(NETLISTS)

$(NETLISTS): $(DESIGN) templates/*.j2 ocaps/*.py | venv
	$(PY) -m ocaps netlist $(DESIGN) --out build/netlist

layout: $(LAYOUTS)

build/gds/cpldo_pass.gds: $(DESIGN) layout/pass.py ocaps/design.py | venv
	$(PY) layout/pass.py $(DESIGN) --tcl build/layout/cpldo_pass.tcl --gds $@
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) build/layout/cpldo_pass.tcl < /dev/null > build/layout/cpldo_pass.log 2>&1 \
		|| { tail -20 build/layout/cpldo_pass.log; exit 1; }
	@! grep -n -i 'error' build/layout/cpldo_pass.log || { echo "magic reported errors, see build/layout/cpldo_pass.log"; exit 1; }
	@test -s $@ || { echo "magic wrote no $@"; exit 1; }

build: netlist layout

signoff: build
	signoff run signoff/cpldo.toml
	$(MAKE) compare

compare: | venv
	signoff sim signoff/cpldo.toml pass --schematic
	$(PY) -m ocaps compare-pass

test: venv
	$(PY) -m pytest -q

clean:
	rm -rf build
