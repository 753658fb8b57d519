# Benches of the relaxation clock

## Core and device decks

The oscillator core has its own deck, `benches/core_oscillation.sp`, which `make core` runs at tt, slow and fast and at -40, 27 and 85 C. It feeds the mirror's reference unit from an ideal current source set to the reference law of the analysis at each point, pre-charges C_T, and runs 2.2 us with a maximum step of 0.1 ns. It prints the frequency from ten whole periods between interpolated rising crossings of E1 - E2, the swing of E1, the lowest emitter voltage, the largest V_CE of every npn13G2 and the supply current. The decks `npn_vbe.sp`, `rppd_resistance.sp` and `cmim_capacitance.sp` measure the devices that the analysis models.

`scripts/run_bench.py` runs any of these decks. For each point it makes a folder under `build/runs` with the kit's `.spiceinit` (plus `set num_threads=1`), the netlist of the core and a run deck. The run deck is the bench's title line, then the corner's model sections, `.temp`, `.param vdd` and the other parameters, then the rest of the bench. It sets `PDK=ihp-sg13g2`, runs two points at a time, and fails a point whose log holds an error, a failed measurement or "timestep too small", or lacks a figure that was asked for.

| option | meaning |
|---|---|
| `--figures` | the figures the deck must print, as `name = number` |
| `--corners`, `--temps` | the points, by default all nine |
| `--core`, `--size NAME=VALUE` | include `relaxation_core` at the default or another size |
| `--reference` | set `iref` from the analysis' reference law at each point |
| `--param NAME=VALUE`, `--vdd` | further parameters, and a supply in place of the corner's own |
| `--csv`, `--append` | write the figures to a table, or add them to one with the same columns |

## Benches of the whole block

Each bench of the block is a plain ngspice deck that signoff runs at every corner and temperature, on the schematic until the tile exists. The deck instantiates `xdut VDD 0 EN CLK relaxation_clock`, feeds it from `{vdd}`, loads CLK with 100 fF and sets a maximum step of 0.1 ns. It writes its waveform with `wrdata` (`wr_singlescale` and `wr_vecnames` set), and its `post` script, `python3 -m aeglay.measure BENCH`, prints the figures.

| bench | stimulus | figures |
|---|---|---|
| oscillation | EN rises at once with C_T and the bias pre-charged, 1.8 us | freq_mhz, duty_error_pp and supply_ua over the last 4 whole periods, hand_ratio against the analysis |
| line | the oscillation run at 2.25 V and at 2.75 V | line_pct_per_v, the change over the mean frequency per volt |
| startup | EN steps high at 0.1 us from rest, 4 us | startup_us |
| stress | EN low, high at 0.2 us, low at 2.2 us, high again at 2.7 us, 4.2 us | vce_max_v over every npn13G2 of the block |
| drift | the oscillation run at -40, 27 and 85 C in one deck | drift_pct, the largest change of the frequency from 27 C |
| anchor (tests/cases) | the oscillation run with 2.5 uA more in the E1 tail | duty_error_pp, which must read +2.4 pp |

Every bench solves its operating point with EN low. An operating point with EN high had no solution at some corners and in most Monte Carlo samples (ngspice ended in "timestep too small" after gmin and source stepping). The start-up and stress benches then raise EN at a fixed time and watch the whole start from rest.

The oscillation, line, drift and anchor benches have no use for the start, which takes up to 1.5 us. Their `.ic` holds the C_T plates 0.2 V apart near the EN-low emitter level, and the bias nodes NG, P, Y, X and VCAS near their running levels at tt, 27 C (0.78 V, VDD - 0.85 V, 1.45 V, 0.56 V and VDD - 0.4 V). EN rises within 0.1 ns of the start, so the bias begins close to its running point and the clock runs from its first period. After 1.1 us the last four whole periods are measured. Against the earlier 2.8 us runs from rest, the nine frequencies agreed within 0.06 % (slow, 85 C, where the gate line NG settles slowest) and the duties within 0.01 pp, in the signoff runs of 2026-12-22 and 2026-12-23. A run costs 18 CPU s in place of 31. Because `.ic` reaches these nets by name, each must carry a label in the tile.

The drift bench sets each temperature with `option temp` in its control block and never calls `reset`, because `reset` restores the corner's own `.temp`. A clock that stops at one temperature reads a drift of 100 %.

aeglay/measure.py refuses a waveform that is missing, empty, without its header, cut short of the run's end, or holds a value that is not a number. It also refuses a window in which one period departs from the median by more than 25 %, or in which the periods and falling edges do not match, because either means a missing or extra edge. A complete waveform with fewer than two rising crossings reads 0 MHz, so a stopped clock fails the frequency row on a number. The start-up time is taken from the EN step to the first period after which every period lies within 1 % of the last. A clock that shows fewer than five periods after that reads the whole window.

The duty is the share of the measured periods that CLK spends above VDD/2, summed over rising-to-falling and falling-to-rising edge pairs, so it reads the same whether the window opens high or low. Because the two orders agree by construction, the sign is anchored on the anchor bench, where the project row duty_anchor asks for 2.1 to 2.7 pp. The planted fault duty_edges_swapped (tests/faults) swaps the edges in a copy and must fail that row.

Each deck also follows the two rules below, which come from the second review of the plan (doc/design_review.rst).

### Load on CLK

Every deck loads CLK with 100 fF to VSS, placed in the deck outside the DUT:

```
xdut VDD VSS EN CLK relaxation_clock
cload CLK VSS 100f
```

This is the load that the block is budgeted to drive (plan, Budgets), so the datasheet states it with every figure. It is an external load and not wiring capacitance, so the extracted netlist does not hold it and nothing is counted twice. The rule against capacitors in the decks covers wiring capacitance only.

The load matters because the last inverter pulls up and down with unequal strength. With 50 uA up and 150 uA down at the slow corner and 2.25 V, 100 fF reaches VDD/2 in 2.25 ns rising and 0.75 ns falling. The 1.5 ns of skew adds 1.2 pp of duty error at 8 MHz, which an unloaded bench never shows. The supply figure also includes the load current, about 100 fF x 2.5 V x 10 MHz = 2.5 uA.

### Frequency from interpolated crossings

The oscillation, line and drift benches take the frequency from whole periods, as the number of periods between the first and the last interpolated rising crossing of VDD/2, divided by the time between those two crossings. The crossing count over the window is printed beside it as a check only. A complete waveform with fewer than two rising crossings gives freq_mhz = 0, so a stopped clock still fails the frequency row.

A crossing count cannot serve as the frequency. Over a 2 us window at 10 MHz, one crossing is 2.5 % of the figure. A clock at 9.55 MHz (2.25 V) and 9.95 MHz (2.75 V) can show 39 crossings in both runs, so the line row would read 0 %/V where the true figure is 8.2 %/V against a limit of 5 %/V. Likewise 12.2 MHz can count 48 crossings and read 12.0 MHz, which passes. Resolving the 0.2 % that the frequency window needs by counting would take about 500 crossings, or 25 us of simulation per run.

## Monte Carlo

`make mc` runs the oscillation bench on the schematic at tt (2.5 V, 27 C) with mismatch samples and writes a report with histograms. `scripts/monte_carlo.py` calls

```
signoff sim signoff/relaxation_clock.toml oscillation --schematic --corner tt --samples RUNS --seed SEED --out build/mc -j CORES
```

with RUNS = 300, SEED = 0 and as many cores as the machine has, unless you set them (`make mc RUNS=100 SEED=3 CORES=4`). signoff also runs tt at -40, 27 and 85 C without mismatch, because the bench's other rows ask for them. One oscillation run costs about 18 CPU seconds, so 300 samples take about 1.5 CPU hours.

Sample k of seed S uses the ngspice seed (|S| mod 100000) x 10000 + k. Seed 0 therefore gives the ngspice seeds 1 to RUNS, and the 30 samples of `signoff run` are the first 30 of them. Each sample has its own folder, spec/oscillation/tt_sample_N, named by its ngspice seed N.

The script reads freq_mhz and duty_error_pp from the post.log of every sample. A sample without post.log (its ngspice run failed), without one of the figures, or with a value that is not a number fails the target, and every such sample is named. A run folder with more or fewer samples than were asked for fails too. The mean - 3 sigma and mean + 3 sigma of the duty must equal the duty_mismatch figures that signoff wrote for the same run within 1e-6 pp. build/mc then holds the files below.

| file | contents |
|---|---|
| report.md | the run (time, seed, ngspice seeds, commit, command lines, CPU time) and, for duty_error_pp and freq_mhz, the mean, sigma, mean +- 3 sigma and the worst sample with its ngspice seed |
| duty.png, frequency.png | histograms with the mean, mean +- 3 sigma, the worst sample and, for the duty, the limits of the duty_mismatch row |
| run.json | what names the run, for `--report-only` and `--publish` |
| spec/ | signoff's tables and every run's deck, log and waveform |

Sigma is the sample standard deviation (n - 1). The worst duty sample is the one with the largest |duty_error_pp|, and the worst frequency sample is the one farthest from the mean frequency. The CPU time is that of signoff sim and everything it started, taken from the operating system's accounting of child processes. When signoff sim fails (a failed run or an unmet row), the report is still written and gives signoff's exit status, but the target fails.

`build/venv/bin/python scripts/monte_carlo.py --out build/mc --report-only` writes the report of an existing run folder again without simulating. With `--publish` in place of `--report-only`, it writes the report into doc/ as monte_carlo.md, monte_carlo_duty.png and monte_carlo_frequency.png. The first line of doc/monte_carlo.md names the script and the run folder.

### Rerunning one sample

Every sample folder holds the deck (run.sp), the netlist it includes (cells.spice) and the command line of its post script (post.log.cmd). To rerun a sample, copy signoff's start-up file of the run beside the deck, run ngspice, then run the post script on the new waveform with the variables that signoff sets. For the sample of ngspice seed 28 in build/mc, that is

```
cd build/mc/spec/oscillation/tt_sample_28
cp ../../../spice/.spiceinit .
PDK=ihp-sg13g2 PDK_ROOT=/opt/pdk ngspice -b run.sp > rerun.log
SIGNOFF_DIR=$PWD SIGNOFF_CORNER=tt SIGNOFF_TEMP=27 SIGNOFF_VDD=2.5 bash post.log.cmd
```

Signoff's start-up file is used because it is the one that the sample ran with. It loads the kit's OSDI models and sets one thread. The rerun overwrites the sample's waveform.txt and prints the same figures as its post.log.

### Datasheet plots

`make plots` draws doc/frequency_temperature.png (freq_mhz at every corner against temperature, with the limits of the frequency row) and doc/duty_samples.png (duty_error_pp of each Monte Carlo sample, with its limits and mean +- 3 sigma) from the last `signoff run`, in build/signoff/relaxation_clock. `make plots PLOT_RUN=FOLDER` takes another signoff run. The script fails on a missing point or sample, and each plot names its run folder and the time at which signoff wrote spec/values.csv.
