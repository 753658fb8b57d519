# aeglay build, sign-off and tests

PYTHON_BASE ?= python3
KLAYOUT ?= klayout
SIGNOFF ?= signoff
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

VENV := build/venv
PYTHON := $(VENV)/bin/python
CELLS := npn_pair
SOURCES := $(wildcard aeglay/*.py aeglay/*/*.py scripts/*.py)

.PHONY: all layout netlist check-matching signoff test venv clean

all: signoff

# Python environment with the pinned dependencies
venv: $(VENV)/installed
$(VENV)/installed: pyproject.toml
	$(PYTHON_BASE) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

# Layouts and schematics
layout: $(CELLS:%=build/gds/%.gds)

# Give each KLayout run its own TMPDIR. The kit's PCell library writes its preprocessed
# modules there under fixed names and deletes them, so parallel runs break each other.
build/gds/%.gds: $(SOURCES)
	mkdir -p build/tmp/$*
	TMPDIR=$(abspath build/tmp/$*) $(KLAYOUT) -zz -r scripts/build_layout.py -rd cell=$* -rd output=build/gds

netlist: $(CELLS:%=build/netlist/%.spice)
build/netlist/%.spice: $(SOURCES) $(VENV)/installed
	$(PYTHON) scripts/build_netlist.py $* --output build/netlist

# Checks of our own
check-matching: layout $(VENV)/installed
	$(PYTHON) -m aeglay.checks.matching build/gds/npn_pair.gds

# Sign-off of everything built
signoff: layout netlist check-matching
	$(SIGNOFF) run signoff/relaxation_clock.toml

test: layout $(VENV)/installed
	$(PYTHON) -m pytest -v -s

clean:
	rm -rf build
