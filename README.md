# aeglay

aeglay is a Python library of matched layout primitives for IHP SG13G2 and the clock blocks built from them. You describe a cell once in Python. From that description aeglay writes the schematic netlist and draws the layout with the kit's SG13_dev PCells, and the `signoff` command judges both.

The first block is the 10 MHz emitter-coupled relaxation clock (2.5 V) of a UHF/UWB RFID tag front end. A four-stage CML ring oscillator with quadrature outputs and a tail-current trim follow it.

| cell | what it is | state |
|---|---|---|
| `npn_pair`, `cascode_pair`, `follower_clamps`, `reference_npn`, `bias_npn` | rows of npn13G2 units with dummies in a substrate guard ring: the core's pair and cascodes in common centroid, the followers and clamps as mirror images, the reference device and its bias diodes (doc/primitives.md) | drawn, DRC, LVS and extraction clean in `signoff run` |
| `tail_mirror`, `bias_mirror` | interdigitated hv NMOS and hv PMOS mirrors with dummies and latch-up ties (doc/primitives.md) | drawn, DRC, LVS and extraction clean in `signoff run` |
| `load_strings`, `reference_resistor`, `cascode_resistor` | rppd arrays of the load strings and R_REF, with dummies in a guard ring, and R_CAS folded by the PCell's bends (doc/primitives.md) | drawn, DRC, LVS and extraction clean in `signoff run` |
| `timing_cap` | C_T as four cap_cmim units in common centroid, with narrow dummies (doc/primitives.md) | drawn, DRC, LVS and extraction clean in `signoff run`; E1 and E2 wiring equal to ground |
| `router_demo` | kit devices joined only by the Manhattan router (doc/router.md) | drawn, DRC, LVS and extraction clean in `signoff run` |
| `relaxation_core` | the clock's oscillator core, with an ideal reference current in its bench (doc/analysis.md) | schematic and nine-point bench, within 2.3 % of the hand analysis |
| `relaxation_clock` | the tag's reference clock (doc/relaxation_clock.md) | one-row tile of 16,864 um2 drawn and filled, DRC with density, LVS and extraction clean; C_T re-centred on the extraction, and every binding row met there at nine points: frequency (8.064 to 11.890 MHz), duty_corners, line_sensitivity, startup and vce_margin, with duty_mismatch at tt, 27 C, supply_current at tt, and area, and the project rows hand_formula at nine points and duty_anchor at tt; both stretch rows, temperature_drift and jitter, are met at every corner (pinned CI runs of commits 6a3de3c and 2f45d49, 2026-12-24, and b249b0d, 2026-12-25, SIGNOFF PASS; signoff/pending); a second extraction with klayout-pex runs 0.7 to 0.8 % faster and stays inside the frequency row (doc/extraction.md) |
| hand-over views | the relaxation clock's xschem symbol (`views/relaxation_clock.sym`), LEF abstract (`lef/relaxation_clock.lef`), behavioural Verilog model (`views/relaxation_clock.v`) and datasheet (`doc/datasheet.md`), each written by a generator in `aeglay/views/` and tested in the tool that reads it (doc/relaxation_clock.md, Hand-over views) | the LEF judged by signoff's lef check, LEF and symbol held to their generators by `[[rebuilt]]`, model and datasheet generated from a named signoff run |
| `ring_clock` | the quadrature CML ring clock of the next release | its locked limits are copied to `signoff/ring_clock.limits.toml`; no configuration includes them yet and nothing is built (signoff/pending) |

## Set-up

On a fresh machine, run these two commands from the repository's root:

```
make         # build every layout and netlist, signoff run signoff/relaxation_clock.toml, then the views
make test    # run the tests
```

Both create a Python environment in `build/venv` with the dependencies pinned in `pyproject.toml`. The sign-off checks every cell and the tile and simulates every bench of the relaxation clock on the extracted tile at nine points and 30 Monte Carlo samples, and the planted faults. The whole of `.ci/run` pinned to 2 cores took 46 min 20 s and 80.5 CPU minutes (commit b249b0d, 2026-12-25), and the sign-off step of it 39 min 3 s, so `make` takes about as long on 2 cores (doc/benches.md, Where the time goes). The machine must also provide KLayout, ngspice, Magic, Netgen, xschem, Icarus Verilog (iverilog and vvp), the ihp-sg13g2 kit under `PDK_ROOT` (default `/opt/pdk`), `signoff` and Python 3.12. `make test` and CI make a second environment, `build/kpex-venv`, on Python 3.12 for klayout-pex, the project's second extraction (doc/extraction.md), and stop with a message when no Python 3.12 is found (`KPEX_PYTHON=` names one). `.ci/run` checks that each of them is present, then runs the same steps as CI.

## Sign-off

The project needs the `signoff` command, which is its sign-off. It runs the kit's DRC deck, LVS, extraction, the specification benches and the planted faults on what the Makefile has built. Its last line is the verdict.

| last line | meaning |
|---|---|
| SIGNOFF PASS | signed off; only this line means that |
| SIGNOFF OPEN | everything that failed is listed in `signoff/pending`, so the block is not signed off |
| SIGNOFF FAIL | something failed that is not listed |

`signoff/pending` holds every row of the specification that is not met or not built yet, with its reason. It also holds a row `aeglay:build:PART` for each part of the specification that does not exist yet. The parts and their files are listed in `tests/cases/parts.csv`, and `make test` fails when a part's files exist while its row stands, or when a file is missing and no row stands. The list is empty only when everything is built and met. CI prints it on every run. signoff judges only the rows named `relaxation_clock`, so it can end in SIGNOFF PASS while rows of the project's own (`aeglay:`) still stand. Since commit 6a3de3c it does: the relaxation clock's checks, rows and faults are signed off, and the open list holds the two parts of the next release, two plan items of the tile and one of CI. No release is cut while the list holds a row.

## Other targets

| command | what it does |
|---|---|
| `make core` | runs the core oscillation bench at the nine points of the specification and prints the tables of doc/analysis.md |
| `make fixtures` | runs again every deck whose table lies in `tests/cases` |
| `make mc` | runs the oscillation bench on the extracted tile at tt with 300 Monte Carlo samples (`RUNS=`, `SEED=`, `CORES=`) and writes a report with duty and frequency histograms to `build/mc` (doc/benches.md, Monte Carlo) |
| `make check-fill` | fails where a fill shape of the filled tile lies within 2 um of a timing net (doc/relaxation_clock.md, Fill) |
| `make check-plane` | fails where a net other than VSS lies on Metal4 under C_T, or the VSS plane there has an opening without a via stack of E1 or E2 (doc/relaxation_clock.md, VSS plane) |
| `build/venv/bin/python scripts/plane_capacitance.py` | extracts the filled tile with and without the VSS plane and writes E1 and E2 to VSS, with the hand figures, to tests/cases/plane_capacitance.csv |
| `make route-cases` | routes the 20 generated routing cases, checks them for opens and shorts and runs the kit's DRC on them (doc/router.md) |
| `make pictures` | draws the pictures of the primitive cells in doc/primitives.md and of the tile in doc/relaxation_clock.md from their GDS |
| `build/venv/bin/python scripts/step_study.py` | runs the decks of the last `signoff run` again at other maximum steps and prints each figure's change (doc/benches.md, Maximum step) |
| `build/venv/bin/python scripts/cpu_profile.py` | records the CPU time of every process of a command such as `.ci/run`, and tabulates it by bench and fault (doc/benches.md, Where the time goes) |
| `make check-kpex` | extracts the filled tile with klayout-pex and runs the oscillation bench on it at tt, 27 C, failing outside the frequency row; CI runs it (doc/extraction.md) |
| `make kpex-compare` | after a `signoff run`, holds klayout-pex to the hand figures of the plate, line and resistor structures and puts its net capacitances and frequencies at tt, slow and fast beside signoff's (doc/extraction.md) |
| `make plots` | draws the datasheet plots doc/frequency_temperature.png and doc/duty_samples.png from the last `signoff run` |
| `make views` | writes the four hand-over views from the layout, the port table and the last `signoff run` (`VIEWS_RUN=` names another run folder), and copies them to `views/`, `lef/` and `doc/`; `make build-views` writes them to `build/` only (doc/relaxation_clock.md, Hand-over views) |

## Layout of the repository

| path | contents |
|---|---|
| `aeglay/kit.py` | SG13G2 layers, grid and rules, read from the kit's own files |
| `aeglay/circuit.py` | circuit records and the SPICE netlist writer |
| `aeglay/cells.py` | sizes and schematics of the primitive cells |
| `aeglay/layout/` | PCell placement, the npn13G2 rows, the MOS mirrors, the rppd and cap_cmim arrays, the rows of single MOS devices, the guard ring, the router, the tile and its fill |
| `aeglay/analysis/relaxation.py` | hand analysis of the relaxation clock, read from the kit's model files |
| `aeglay/blocks/relaxation_core.py` | sizes and schematic of the relaxation clock core |
| `aeglay/blocks/relaxation_clock.py` | sizes, schematic and floorplan of the whole relaxation clock |
| `aeglay/checks/matching.py` | centroid, mirror, dummy, guard-ring and tie checks on a generated GDS, the tile included |
| `aeglay/checks/labels.py` | every net that a deck probes inside the tile is labelled in its top cell |
| `aeglay/checks/fill.py` | no fill shape of the tile lies within 2 um of a timing net |
| `aeglay/checks/routing.py` | opens and shorts of a routed cell against its nets |
| `aeglay/checks/parts.py` | holds `signoff/pending` to the parts table `tests/cases/parts.csv` |
| `benches/` | ngspice decks: the block's benches, the core bench and the device decks behind the analysis |
| `aeglay/extract/` | the klayout-pex driver, the reduction of floating nets, the plate, line and resistor structures with their hand figures, and the re-simulation on klayout-pex's netlist |
| `aeglay/measure.py` | waveform measurements, run as each bench's post script |
| `aeglay/reports.py` | signoff's values.csv and report.json read strictly, the run named by its commit, and the Monte Carlo statistics, reports and plots that `make mc`, `make plots` and the datasheet share |
| `aeglay/views/` | the writers of the symbol, the LEF, the Verilog model and the datasheet, with the checks of the symbol's pins and the LEF's pins |
| `views/`, `lef/` | the committed xschem symbol, Verilog model and LEF (generated) |
| `aeglay/noise.py` | the jitter bench: noise sources sized from .noise, and the transient that measures the jitter |
| `scripts/` | layout, netlist and bench run scripts, the command lines of the Monte Carlo report and the datasheet plots, which the Makefile calls, and the studies of the plane, the transient step and the CPU time of a run |
| `signoff/` | the sign-off configuration, the locked limits, the open items and the crossing study's configuration (doc/crossings.md) |
| `tests/` | pytest cases, with planted faults in `tests/faults/` |
| `doc/` | user guides, the generated datasheet and the design review table |
