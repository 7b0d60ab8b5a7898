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

.PHONY: all venv size limiter rematch netlist rtl layout unit match-check signoff test clean

all: netlist layout rtl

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

# Rewrite sizing.json and the bench includes, which are committed, so CI
# never runs these three
size: $(VENV)/stamp
	$(VENV)/bin/pumpsizer size $(SPEC) --build build/size

# Limiter sizes in sizing.json and benches/limiter_sizes.sp
limiter: $(VENV)/stamp
	$(VENV)/bin/pumpsizer limiter $(SPEC) --build build/limiter

# Final match round on the extracted block of the committed layout
rematch: $(VENV)/stamp netlist layout
	signoff extract signoff/harvester.toml harvester --out build/extract
	$(VENV)/bin/pumpsizer rematch $(SPEC) --build build/rematch

# ----------------------------------------------------------------------------
# Views
# ----------------------------------------------------------------------------

$(NETLIST): $(SIZING) $(SOURCES) $(VENV)/stamp
	$(VENV)/bin/pumpsizer netlist $(SIZING) -o $@

netlist: $(NETLIST)

# Verilator build of the controller for d_cosim, which the benches load
CONTROLLER := build/rtl/limiter_controller.so

$(CONTROLLER): rtl/limiter_controller.v
	mkdir -p build/rtl
	rm -rf build/rtl/limiter_controller_obj_dir
	cd build/rtl && ngspice -- /usr/local/share/ngspice/scripts/vlnggen \
	    ../../rtl/limiter_controller.v > vlnggen.log 2>&1 \
	    || { tail -30 vlnggen.log; exit 1; }
	test -s $@

rtl: $(CONTROLLER)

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

unit: $(VENV)/stamp $(CONTROLLER)
	$(PY) -m pytest -q -n $(JOBS) --dist loadfile

# The committed match against the freshly extracted block (design review R9)
match-check: $(VENV)/stamp netlist layout
	signoff extract signoff/harvester.toml harvester --out build/extract
	$(VENV)/bin/pumpsizer check-match $(SPEC) --build build/check_match

signoff: netlist layout rtl
	signoff run signoff/harvester.toml -j $(JOBS)

test: netlist layout rtl unit match-check signoff

clean:
	rm -rf build
