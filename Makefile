# ============================================================================
# Makefile                     Build, test and sign-off of pumpsizer
# ============================================================================

PYTHON   ?= python3
VENV     := .venv
PY       := $(VENV)/bin/python
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
SPEC     := designs/harvester915/spec.yaml
SIZING   := designs/harvester915/sizing.json
NETLIST  := build/netlists/harvester.spice
GDS      := build/gds/harvester.gds
LAYOUT   := $(wildcard layout/*.tcl)
SOURCES  := $(wildcard src/pumpsizer/*.py)
JOBS     ?= $(shell nproc)

.PHONY: all venv size netlist layout unit signoff test clean

all: netlist layout

# ----------------------------------------------------------------------------
# Python environment
# ----------------------------------------------------------------------------

$(VENV)/stamp: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e '.[test]'
	touch $@

venv: $(VENV)/stamp

# ----------------------------------------------------------------------------
# Sizing
# ----------------------------------------------------------------------------

# Rewrites sizing.json, which is committed, so CI never runs it
size: $(VENV)/stamp
	$(VENV)/bin/pumpsizer size $(SPEC) --build build/size

# ----------------------------------------------------------------------------
# Views
# ----------------------------------------------------------------------------

$(NETLIST): $(SIZING) $(SOURCES) $(VENV)/stamp
	$(VENV)/bin/pumpsizer netlist $(SIZING) -o $@

netlist: $(NETLIST)

$(GDS): $(SIZING) $(LAYOUT)
	mkdir -p build/layout build/gds
	rm -f build/layout/*.mag $@
	cd build/layout && PUMPSIZER_SIZING=$(abspath $(SIZING)) \
	    magic -dnull -noconsole -rcfile $(MAGICRC) \
	    ../../layout/harvester.tcl </dev/null > magic.log 2>&1 \
	    || { tail -30 magic.log; exit 1; }
	test -s $@

layout: $(GDS)

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

unit: $(VENV)/stamp
	$(PY) -m pytest -q

signoff: netlist layout
	signoff run signoff/harvester.toml -j $(JOBS)

test: netlist layout unit signoff

clean:
	rm -rf build
