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
MATCHED := npn_pair cascode_pair follower_clamps reference_npn bias_npn tail_mirror bias_mirror \
	load_strings reference_resistor timing_cap
CELLS := $(MATCHED) tail_sources cascode_resistor router_demo relaxation_clock
NETLISTS := $(CELLS) relaxation_core
# The extraction and view packages and the reports read layouts and runs, and draw none
SOURCES := $(filter-out aeglay/extract/% aeglay/views/% aeglay/reports.py,$(wildcard aeglay/*.py aeglay/*/*.py scripts/*.py))

.PHONY: all layout netlist check-matching check-fill check-plane check-kpex kpex-compare kpex-venv signoff test venv \
	clean core fixtures mc plots pictures route-cases views build-views run-commit

# Sign off first, then write the views from that run
all:
	$(MAKE) signoff
	$(MAKE) views

# Python environment with the pinned dependencies
venv: $(VENV)/installed
$(VENV)/installed: pyproject.toml
	$(PYTHON_BASE) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e '.[test,plot]'
	touch $@

# klayout-pex installs on Python 3.12 only, so it gets an environment of its own
KPEX_PYTHON ?= $(firstword $(wildcard /usr/bin/python3.12 /usr/local/bin/python3.12 /root/.pyenv/versions/3.12*/bin/python3.12))
KPEX_VENV := build/kpex-venv
kpex-venv: $(KPEX_VENV)/installed
$(KPEX_VENV)/installed: requirements-kpex.txt
	@test -n "$(KPEX_PYTHON)" || { echo "make: klayout-pex needs Python 3.12 and none was found; set KPEX_PYTHON" >&2; exit 1; }
	@$(KPEX_PYTHON) -c 'import sys; sys.exit(sys.version_info[:2] != (3, 12))' || \
		{ echo "make: $(KPEX_PYTHON) is not Python 3.12, which klayout-pex 0.6.12 needs" >&2; exit 1; }
	$(KPEX_PYTHON) -m venv $(KPEX_VENV)
	$(KPEX_VENV)/bin/python -m pip install --quiet --disable-pip-version-check -r requirements-kpex.txt
	touch $@

# Layouts and schematics
layout: $(CELLS:%=build/gds/%.gds)

# Give each KLayout run its own TMPDIR. The kit's PCell library writes its preprocessed
# modules there under fixed names and deletes them, so parallel runs break each other.
build/gds/%.gds: $(SOURCES)
	mkdir -p build/tmp/$*
	TMPDIR=$(abspath build/tmp/$*) $(KLAYOUT) -zz -r scripts/build_layout.py -rd cell=$* -rd output=build/gds

# The tile is drawn into build/drawn, and the fill step writes the filled tile that signoff judges
build/drawn/relaxation_clock.gds: $(SOURCES)
	mkdir -p build/tmp/relaxation_clock
	TMPDIR=$(abspath build/tmp/relaxation_clock) $(KLAYOUT) -zz -r scripts/build_layout.py \
		-rd cell=relaxation_clock -rd output=build/drawn
build/gds/relaxation_clock.gds: build/drawn/relaxation_clock.gds
	mkdir -p build/tmp/relaxation_clock_fill build/gds
	TMPDIR=$(abspath build/tmp/relaxation_clock_fill) $(KLAYOUT) -zz $< -r aeglay/layout/fill.py -rd output=$@
	cp build/drawn/relaxation_clock.json build/gds/relaxation_clock.json

netlist: $(NETLISTS:%=build/netlist/%.spice)
build/netlist/%.spice: $(SOURCES) $(VENV)/installed
	$(PYTHON) scripts/build_netlist.py $* --output build/netlist

# Checks of our own
check-matching: layout $(VENV)/installed
	$(PYTHON) -m aeglay.checks.matching $(MATCHED:%=build/gds/%.gds) build/gds/relaxation_clock.gds

# Fill kept its distance from the timing nets
check-fill: build/gds/relaxation_clock.gds $(VENV)/installed
	$(PYTHON) -m aeglay.checks.fill build/gds/relaxation_clock.gds

# Only VSS on Metal4 under C_T, as one plane
check-plane: build/gds/relaxation_clock.gds $(VENV)/installed
	$(PYTHON) -m aeglay.checks.plane build/gds/relaxation_clock.gds

# klayout-pex's extraction of the filled tile, with the floating fill taken out
build/kpex/relaxation_clock/relaxation_clock.spice: build/gds/relaxation_clock.gds $(KPEX_VENV)/installed $(VENV)/installed
	$(PYTHON) -m aeglay.extract.klayout_pex build/gds/relaxation_clock.gds --out build/kpex/relaxation_clock

# Oscillation bench on klayout-pex's netlist at tt, 27 C, held to the frequency row
check-kpex: build/kpex/relaxation_clock/relaxation_clock.spice
	$(PYTHON) -m aeglay.extract.resimulate $< --corners tt --out build/kpex/oscillation --judge

# Both extractions side by side at the three corners, klayout-pex at the ends of the frequency row and
# before and after fill, after a signoff run (doc/extraction.md)
kpex-compare: build/kpex/relaxation_clock/relaxation_clock.spice
	$(PYTHON) -m aeglay.extract.structures --out build/kpex/structures --table build/kpex/structures.csv
	$(PYTHON) -m aeglay.extract.resimulate $< --corners tt,slow,fast --jobs 3 --out build/kpex/oscillation
	$(PYTHON) -m aeglay.extract.resimulate $< --corners fast --temp -40 --out build/kpex/ends
	$(PYTHON) -m aeglay.extract.resimulate $< --corners slow --temp 85 --out build/kpex/ends
	$(PYTHON) -m aeglay.extract.klayout_pex build/drawn/relaxation_clock.gds --out build/kpex/drawn
	$(PYTHON) -m aeglay.extract.resimulate build/kpex/drawn/relaxation_clock.spice --corners tt \
		--out build/kpex/drawn_oscillation
	$(PYTHON) -m aeglay.extract.compare --signoff build/signoff/relaxation_clock --kpex build/kpex/relaxation_clock \
		--runs build/kpex/oscillation --drawn build/kpex/drawn --drawn-runs build/kpex/drawn_oscillation

# Sign-off of everything built
signoff: layout netlist check-matching check-fill check-plane build/lef/relaxation_clock.lef \
		build/views/relaxation_clock.sym run-commit
	$(SIGNOFF) run signoff/relaxation_clock.toml

# Record the commit beside the run, so that the views generated from it can name it. A file that
# git does not ignore and does not track marks the tree dirty too.
run-commit:
	mkdir -p build/signoff
	echo "$$(git rev-parse --short HEAD)$$(test -z "$$(git status --porcelain)" || echo -dirty)" \
		> build/signoff/relaxation_clock.commit

# xschem symbol, written from the block's port table
build/views/relaxation_clock.sym: aeglay/views/symbol.py aeglay/blocks/relaxation_clock.py $(VENV)/installed
	$(PYTHON) -m aeglay.views.symbol --output $@

# LEF abstract of the filled tile, which signoff's lef check judges and [[rebuilt]] holds to the committed one
build/lef/relaxation_clock.lef: build/gds/relaxation_clock.gds aeglay/views/lef.py $(VENV)/installed
	$(PYTHON) -m aeglay.views.lef $< --output $@

# Verilog model and datasheet from the last signoff run, beside the symbol and the LEF in build/
VIEWS_RUN ?= build/signoff/relaxation_clock
build-views: build/views/relaxation_clock.sym build/lef/relaxation_clock.lef
	$(PYTHON) -m aeglay.views.verilog $(VIEWS_RUN) --output build/views/relaxation_clock.v
	$(PYTHON) -m aeglay.views.datasheet $(VIEWS_RUN) --output build/views/datasheet.md --plots build/views

# Copy the four views to where they are committed
views: build-views
	cp build/views/relaxation_clock.sym build/views/relaxation_clock.v views/
	cp build/lef/relaxation_clock.lef lef/
	cp build/views/datasheet.md doc/datasheet.md
	cp build/views/frequency_temperature.png build/views/duty_samples.png doc/

# Core oscillation at the nine points of the specification
# Each run folder under build/runs gets the kit's .spiceinit, and run_bench.py sets PDK=ihp-sg13g2.
BENCH = $(PYTHON) scripts/run_bench.py
CORE_FIGURES := freq_mhz,swing_v,emitter_min_v,vce_max_v,supply_ua
core: $(VENV)/installed
	$(BENCH) benches/core_oscillation.sp --figures $(CORE_FIGURES) --core --reference \
		--output build/runs/core --csv build/runs/core/figures.csv
	$(PYTHON) -m aeglay.analysis.relaxation

# Simulated tables under tests/cases that the analysis tests read
fixtures: $(VENV)/installed
	$(BENCH) benches/npn_vbe.sp --figures vbe_2ua,vbe_5ua,vbe_12p5ua,vbe_25ua,vbe_50ua \
		--output build/runs/npn_vbe --csv tests/cases/npn_vbe.csv
	$(BENCH) benches/rppd_resistance.sp --figures r_narrow,r_unit,r_wide \
		--output build/runs/rppd --csv tests/cases/rppd_resistance.csv
	$(BENCH) benches/cmim_capacitance.sp --figures c_small_ff,c_large_ff \
		--output build/runs/cmim --csv tests/cases/cmim_capacitance.csv
	$(BENCH) benches/core_oscillation.sp --figures $(CORE_FIGURES) --corners tt --temps 27 --core \
		--param iref=5e-6 --size capacitor_side=21.5 --size capacitor_units=4 \
		--output build/runs/core_fit --csv tests/cases/core_fit.csv
	$(BENCH) benches/core_oscillation.sp --figures $(CORE_FIGURES) --corners tt --temps 27 --core \
		--param iref=5e-6 --size capacitor_side=21.5 --size capacitor_units=2 \
		--output build/runs/core_fit_half --csv tests/cases/core_fit.csv --append
	$(BENCH) benches/core_oscillation.sp --figures $(CORE_FIGURES) --core --reference \
		--output build/runs/core --csv tests/cases/core_points.csv
	$(BENCH) tests/cases/core_duty.sp --figures freq_mhz,duty_error_pp --corners tt --temps 27 --core \
		--reference --output build/runs/core_duty --csv tests/cases/core_duty.csv
	$(BENCH) benches/core_oscillation.sp --figures $(CORE_FIGURES) --corners tt --temps 27 --vdd 2.25 \
		--core --reference --output build/runs/core_line_low --csv tests/cases/core_line.csv
	$(BENCH) benches/core_oscillation.sp --figures $(CORE_FIGURES) --corners tt --temps 27 --vdd 2.75 \
		--core --reference --output build/runs/core_line_high --csv tests/cases/core_line.csv --append

# Monte Carlo of the oscillation bench on the extracted tile at tt, 27 C, with a report and histograms in build/mc
RUNS ?= 300
SEED ?= 0
CORES ?= $(shell nproc)
mc: netlist build/gds/relaxation_clock.gds $(VENV)/installed
	$(PYTHON) scripts/monte_carlo.py --runs $(RUNS) --seed $(SEED) --cores $(CORES) --out build/mc

# Datasheet plots in doc/ from the last signoff run
PLOT_RUN ?= build/signoff/relaxation_clock
plots: $(VENV)/installed
	$(PYTHON) scripts/plots.py $(PLOT_RUN)

# Pictures of the primitive cells for doc/primitives.md and of the tile for doc/relaxation_clock.md
# The filled tile's picture shows the fill of every layer, with the MIM and TRANS of C_T and the npn devices
FILL_PICTURE := 1/22,5/22,8/22,10/22,30/22,50/22,67/22,126/22,134/22,36/0,26/0
pictures: layout
	mkdir -p build/tmp/pictures
	for cell in $(filter-out router_demo relaxation_clock,$(CELLS)); do \
		TMPDIR=$(abspath build/tmp/pictures) $(KLAYOUT) -zz -r scripts/layout_picture.py \
			-rd gds=build/gds/$$cell.gds -rd png=doc/primitives_$$cell.png -rd size=900 || exit 1; \
	done
	TMPDIR=$(abspath build/tmp/pictures) $(KLAYOUT) -zz -r scripts/layout_picture.py \
		-rd gds=build/drawn/relaxation_clock.gds -rd png=doc/relaxation_clock_tile.png -rd size=1200
	TMPDIR=$(abspath build/tmp/pictures) $(KLAYOUT) -zz -r scripts/layout_picture.py \
		-rd gds=build/gds/relaxation_clock.gds -rd png=doc/relaxation_clock_filled.png -rd size=1200 \
		-rd only=$(FILL_PICTURE)

# Generated routing cases, routed, checked for opens and shorts and judged by the kit's DRC deck
route-cases: $(VENV)/installed
	$(PYTHON) scripts/route_cases.py --out build/route_cases
	$(SIGNOFF) run build/route_cases/cases.toml --only drc
	mkdir -p build/tmp/pictures
	TMPDIR=$(abspath build/tmp/pictures) $(KLAYOUT) -zz -r scripts/layout_picture.py \
		-rd gds=build/route_cases/route_case_118.gds -rd png=doc/router_case_118.png -rd size=900

test: layout $(VENV)/installed $(KPEX_VENV)/installed
	$(PYTHON) -m pytest -v -s

clean:
	rm -rf build
