# gibsize: one target per view.
#   make setup     venv in .venv with gibsize and its test extra
#   make test      the unit tests (the README's test command)
#   make lut       the gm/ID tables and the pnp's V_EB tables (build/lut), every corner and temperature
#   make check-model  the equation model against the tune bench's .tran at tt, ss, ff (27 degC)
#   make size      size the oscillator from designs/vco/spec.yaml: writes cells/ and reports/ (not in CI)
#   make views     every cell's layout from source: Python writes Magic Tcl, Magic writes GDS
#   make signoff   views, then `signoff run signoff/vco.toml` (the README's main job)
#   make clean     removes build/

PY      ?= .venv/bin/python
PYTHON3 ?= python3
MAGICRC  = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DESIGN  ?= vco
CELLS    = vco_ota vco_cmp vco_bias vco_vi
GDS      = $(patsubst %,build/gds/%.gds,$(CELLS))

.PHONY: setup test size lut check-model views signoff clean

setup:
	$(PYTHON3) -m venv .venv
	.venv/bin/python -m pip install -q --upgrade pip
	.venv/bin/python -m pip install -q -e '.[test]'

test:
	$(PY) -m pytest -q tests

# The tables are remade when the sweep or the corners change; the stamp is written last.
LUT_DONE = build/lut/tables.done

lut: $(LUT_DONE)

$(LUT_DONE): gibsize/lut.py gibsize/corners.py signoff/vco.limits.toml
	$(PY) -m gibsize.cli lut
	touch $@

size: $(LUT_DONE)
	$(PY) -m gibsize.cli size designs/vco/spec.yaml --write

# The equation model (designs/vco/model.py) against the transistor-level tune bench at tt, ss and
# ff, 27 degC, one ngspice process a corner in build/checkmodel/<corner>/; every error within 15 %.
check-model: $(LUT_DONE)
	$(PY) -m gibsize.checkmodel

views: $(GDS)

# One cell's layout: stop first, naming what is missing, when the kit or Magic is not there;
# then Python writes the cell's Magic Tcl, and Magic (run in build/layout) writes
# build/gds/CELL.gds and build/mag/CELL.mag from it.
build/gds/%.gds: cells/%.spice designs/$(DESIGN)/layout.py $(wildcard gibsize/layout/*.py) gibsize/netlist.py gibsize/design.py
	@if [ -z "$(PDK_ROOT)" ]; then echo "make views: PDK_ROOT is not set" >&2; exit 1; fi
	@if [ ! -f "$(MAGICRC)" ]; then echo "make views: $(MAGICRC) not found (PDK_ROOT=$(PDK_ROOT))" >&2; exit 1; fi
	@if ! command -v magic >/dev/null 2>&1; then echo "make views: magic not found on PATH" >&2; exit 1; fi
	@mkdir -p build/layout build/gds build/mag
	@rm -f $@
	$(PY) -m gibsize.layout --design $(DESIGN) $* build/layout/$*.tcl
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $*.tcl </dev/null
	@if [ ! -s $@ ]; then echo "make views: Magic did not write $@" >&2; exit 1; fi

signoff: views
	signoff run signoff/vco.toml

clean:
	rm -rf build
