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

Each bench of the block is a plain ngspice deck that signoff runs at every corner and temperature, on the extracted tile. The deck instantiates `xdut VDD 0 EN CLK relaxation_clock`, feeds it from `{vdd}`, loads CLK with 100 fF and sets a maximum step of 0.2 ns, or 0.1 ns in the jitter bench (Maximum step, below). It writes its waveform with `wrdata` (`wr_singlescale` and `wr_vecnames` set), and its `post` script, `python3 -m aeglay.measure BENCH`, prints the figures.

| bench | stimulus | figures |
|---|---|---|
| oscillation | EN rises at once with C_T and the bias pre-charged, 1.8 us | freq_mhz, duty_error_pp and supply_ua over the last 4 whole periods, hand_ratio against the analysis |
| line | the oscillation run at 2.25 V and at 2.75 V | line_pct_per_v, the change over the mean frequency per volt |
| startup | EN steps high at 0.1 us from rest, 3 us | startup_us |
| stress | EN low, high at 0.2 us, low at 2.2 us, high again at 2.7 us, 4.2 us | vce_max_v over every npn13G2 of the block |
| drift | the oscillation run at -40, 27 and 85 C in one deck | drift_pct, the largest change of the frequency from 27 C |
| anchor (tests/cases) | the oscillation run with 2.5 uA more in the E1 tail | duty_error_pp, which must read +2.4 pp |

Every bench solves its operating point with EN low. An operating point with EN high had no solution at some corners and in most Monte Carlo samples (ngspice ended in "timestep too small" after gmin and source stepping). The start-up and stress benches then raise EN at a fixed time and watch the whole start from rest.

The oscillation, line, drift and anchor benches have no use for the start, which takes up to 1.5 us. Their `.ic` holds the C_T plates 0.2 V apart near the EN-low emitter level, and the bias nodes NG, P, Y, X and VCAS near their running levels at tt, 27 C (0.78 V, VDD - 0.85 V, 1.45 V, 0.56 V and VDD - 0.4 V). EN rises within 0.1 ns of the start, so the bias begins close to its running point and the clock runs from its first period. After 1.1 us the last four whole periods are measured. Against the earlier 2.8 us runs from rest, the nine frequencies agreed within 0.06 % (slow, 85 C, where the gate line NG settles slowest) and the duties within 0.01 pp, in the signoff runs of 2026-12-22 and 2026-12-23. A run costs 18 CPU s in place of 31. Because `.ic` reaches these nets by name, each must carry a label in the tile. On the extracted tile NG settles more slowly. At slow, 85 C a run to 4 us settled at 7.2426 MHz, and the bench's window to 1.8 us reads 7.2388 MHz (0.05 % low), while a window ending at 1.5 us would read 7.1956 MHz (0.65 % low), so the window stays where it is.

The drift bench sets each temperature with `option temp` in its control block and never calls `reset`, because `reset` restores the corner's own `.temp`. A clock that stops at one temperature reads a drift of 100 %.

aeglay/measure.py refuses a waveform that is missing, empty, without its header, cut short of the run's end, or holds a value that is not a number. It also refuses a window in which one period departs from the median by more than 25 %, or in which the periods and falling edges do not match, because either means a missing or extra edge. A complete waveform with fewer than two rising crossings reads 0 MHz, so a stopped clock fails the frequency row on a number. The start-up time is taken from the EN step to the first period after which every period lies within 1 % of the last. A clock that shows fewer than five periods after that reads the whole window. The start-up bench runs to 3 us, 1 us past the 2 us limit, so that a start near the limit still has seven periods or more after it. Cut from 4 us to 3 us, it read the same figure to six digits at all nine points of the signoff run of 2026-12-23.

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

## Maximum step

Every transient bench of the block but the jitter bench runs with a maximum step of 0.2 ns, which halves its cost against 0.1 ns. The step was chosen on the oscillation bench and then held to each bench's own figure. The jitter bench keeps 0.1 ns.

The decks of the extracted tile came from `signoff run signoff/relaxation_clock.toml` on 2026-12-24 (commit 26ef062, every bench then at 0.1 ns). `scripts/step_study.py` copied each run folder, set the `.tran` line's print step and maximum step to 0.1, 0.2 and 0.3 ns, ran ngspice on one thread and the bench's own post script, and printed the changes from the 0.1 ns run. The CPU seconds are user and system time of each ngspice run, taken while six to eight runs shared the machine's eight cores, so they compare steps and not machines.

```
build/venv/bin/python scripts/step_study.py --benches oscillation,line --points tt_temp_27,slow_temp_85,fast_temp_-40
build/venv/bin/python scripts/step_study.py --benches startup --points slow_temp_85,tt_temp_27
build/venv/bin/python scripts/step_study.py --benches stress --points slow_temp_-40,tt_temp_27
build/venv/bin/python scripts/step_study.py --benches drift --points tt,slow,fast
build/venv/bin/python scripts/step_study.py --benches anchor --points tt
build/venv/bin/python scripts/step_study.py --benches jitter --points tt --seeds 1,2 --steps 0.1,0.2
build/venv/bin/python scripts/step_study.py --benches jitter --points fast --seeds 1,2,3 --steps 0.1,0.2
```

### Oscillation bench

A step holds where, at every point, the frequency stays within 0.05 %, the duty within 0.05 pp and the supply current within 0.1 % of the 0.1 ns run.

| point | step (ns) | CPU (s) | freq_mhz | change | duty_error_pp | change | supply_ua | change |
|---|---|---|---|---|---|---|---|---|
| tt, 27 C | 0.1 | 27.3 | 8.78045 | | -0.0298 | | 113.517 | |
| tt, 27 C | 0.2 | 12.6 | 8.78232 | +0.021 % | -0.0202 | +0.010 pp | 113.519 | +0.002 % |
| tt, 27 C | 0.3 | 9.2 | 8.78567 | +0.059 % | -0.0206 | +0.009 pp | 113.580 | +0.056 % |
| slow, 85 C | 0.1 | 27.2 | 7.28058 | | 0.1559 | | 82.214 | |
| slow, 85 C | 0.2 | 15.0 | 7.28146 | +0.012 % | 0.1538 | -0.002 pp | 82.239 | +0.030 % |
| slow, 85 C | 0.3 | 10.5 | 7.28237 | +0.025 % | 0.1531 | -0.003 pp | 82.262 | +0.059 % |
| fast, -40 C | 0.1 | 26.8 | 10.8640 | | -0.0871 | | 156.100 | |
| fast, -40 C | 0.2 | 15.2 | 10.8688 | +0.044 % | -0.0957 | -0.009 pp | 156.256 | +0.0999 % |
| fast, -40 C | 0.3 | 11.6 | 10.8777 | +0.126 % | -0.1008 | -0.014 pp | 156.599 | +0.320 % |

At 0.3 ns the frequency moves by more than 0.05 % at tt and at fast, and the supply current by 0.32 % at fast, so 0.2 ns is the largest step that holds. Its closest figure is the supply current at fast, -40 C, 0.0999 % against 0.1 %. The frequency and the supply current rise with the step at every point.

### Every bench

Each bench was held at its worst point of the same signoff run (the longest start-up, the highest V_CE, the largest line and drift figures), and at tt, 27 C where that differs. A bench takes 0.2 ns where its start-up stays within 1 %, vce_max_v within 5 mV, line_pct_per_v within 0.05 %/V and drift_pct within 0.05 % of the 0.1 ns run, and the jitter at tt within the spread of two seeds at 0.1 ns.

| bench | point | figure | 0.1 ns | 0.2 ns | change | CPU at 0.1 and 0.2 ns (s) |
|---|---|---|---|---|---|---|
| line | slow, 85 C | line_pct_per_v | -0.2748 | -0.2730 | +0.0018 %/V | 50.7, 30.1 |
| line | tt, 27 C | line_pct_per_v | 0.0788 | 0.0749 | -0.0039 %/V | 47.9, 26.1 |
| line | fast, -40 C | line_pct_per_v | 0.1271 | 0.1275 | +0.0004 %/V | 46.2, 26.1 |
| startup | slow, 85 C | startup_us | 1.55598 | 1.55651 | +0.034 % | 38.8, 20.0 |
| startup | tt, 27 C | startup_us | 1.17271 | 1.17294 | +0.020 % | 41.5, 21.3 |
| stress | slow, -40 C | vce_max_v | 1.23460 | 1.23448 | -0.12 mV | 52.5, 27.6 |
| stress | tt, 27 C | vce_max_v | 1.04703 | 1.04721 | +0.18 mV | 53.9, 28.8 |
| drift | fast | drift_pct | 1.5507 | 1.5651 | +0.014 % | 69.6, 39.7 |
| drift | tt | drift_pct | 1.3216 | 1.3337 | +0.012 % | 71.9, 39.6 |
| drift | slow | drift_pct | 1.1118 | 1.1226 | +0.011 % | 68.1, 37.7 |
| anchor | tt, 27 C | duty_error_pp | 2.3773 | 2.3665 | -0.011 pp | 22.5, 12.0 |
| jitter, seed 1 | tt, 27 C | jitter_pct | 0.06309 | 0.06194 | -0.00115 | 386.3, 250.7 |
| jitter, seed 2 | tt, 27 C | jitter_pct | 0.06165 | 0.06178 | +0.00013 | 393.0, 247.3 |
| jitter, seed 1 | fast, -40 C | jitter_pct | 0.05766 | 0.05323 | -0.00443 | 368.4, 250.5 |
| jitter, seed 2 | fast, -40 C | jitter_pct | 0.05627 | 0.04951 | -0.00675 | 362.0, 240.3 |
| jitter, seed 3 | fast, -40 C | jitter_pct | 0.05250 | 0.05547 | +0.00297 | 351.8, 246.0 |

Every bench but the jitter bench holds at 0.2 ns. At tt the two seeds of the jitter bench differ by 0.00144 at 0.1 ns, and neither moves by more than that at 0.2 ns, so the jitter holds where the test was set. Because trrandom draws every 1 ns whatever the step, the same seed meets the same noise at both steps. At fast, where the no-noise floor of the bench is highest (Jitter, Checks of the bench), the same seeds moved by 6 to 12 % of the figure, up to 0.00675 against a spread of 0.00516 between three seeds at 0.1 ns. The mean of the three seeds fell by 5 %, within what three records resolve, but a step that moves one draw by more than the seeds differ is not a step the figure holds at, so the jitter bench keeps 0.1 ns. It costs about 320 CPU s more than at 0.2 ns over tt and fast. Whether 0.1 ns itself is converged at fast was not measured. The line, start-up, stress and drift benches also held at 0.3 ns, but they keep the oscillation bench's step, because their windows hold the same oscillation.

The jitter runs copy the transient deck that `aeglay.noise` wrote in the signoff run, with its header's seed set to 1 or 2. The seed of that signoff run was 1, and its jitter at tt read 0.06309 %.

### Maximum step of each deck

`tests/test_steps.py` holds every deck in benches/ and tests/cases/ that has a `.tran` line to this table, and fails on a deck whose maximum step differs, a deck without a maximum step and a deck that the table lacks.

| deck | maximum step (ns) | reason |
|---|---|---|
| `benches/oscillation.sp` | 0.2 | chosen above |
| `benches/line.sp` | 0.2 | holds, above |
| `benches/startup.sp` | 0.2 | holds, above |
| `benches/stress.sp` | 0.2 | holds, above |
| `benches/drift.sp` | 0.2 | holds, above |
| `benches/jitter.sp` | 0.1 | at fast the same noise draws moved by up to 12 % at 0.2 ns, more than the spread between seeds, above |
| `tests/cases/anchor.sp` | 0.2 | holds, above |
| `benches/core_oscillation.sp` | 0.1 | the core deck behind the hand analysis, which CI does not run; its tables in tests/cases were made at 0.1 ns |
| `tests/cases/core_duty.sp` | 0.1 | made tests/cases/core_duty.csv at 0.1 ns, outside CI |
| `tests/cases/noise_core.sp` | {noise_step} | a static case of the jitter sizing, which steps at each noise draw |
| `tests/cases/noise_rc.sp` | {noise_step} | a static case of the jitter sizing, which steps at each noise draw |
| `tests/cases/labels_unknown_net.sp` | 0.1 | read by the label check and never simulated |

## Monte Carlo

`make mc` runs the oscillation bench on the extracted tile at tt (2.5 V, 27 C) with mismatch samples and writes a report with histograms. It builds the filled tile first, and signoff extracts it. `scripts/monte_carlo.py` calls

```
signoff sim signoff/relaxation_clock.toml oscillation --corner tt --samples RUNS --seed SEED --out build/mc -j CORES
```

with RUNS = 300, SEED = 0 and as many cores as the machine has, unless you set them (`make mc RUNS=100 SEED=3 CORES=4`). `scripts/monte_carlo.py --schematic` runs the schematic instead. signoff also runs tt at -40, 27 and 85 C without mismatch, because the bench's other rows ask for them. At the earlier 0.1 ns step one oscillation run on the schematic cost about 18 CPU seconds, so 300 samples took about 1.5 CPU hours. The 0.2 ns step roughly halves that (Maximum step), which was measured on the extracted tile and not on the schematic.

Sample k of seed S uses the ngspice seed (|S| mod 100000) x 10000 + k. Seed 0 therefore gives the ngspice seeds 1 to RUNS, and the 30 samples of `signoff run` are the first 30 of them. Each sample has its own folder, spec/oscillation/tt_sample_N, named by its ngspice seed N.

The script reads freq_mhz and duty_error_pp from the post.log of every sample. A sample without post.log (its ngspice run failed), without one of the figures, or with a value that is not a number fails the target, and every such sample is named. A run folder with more or fewer samples than were asked for fails too. The statistics in the report are the script's own, from the samples it read. signoff judges the duty_mismatch row itself, and the report quotes that row's figure for the same run from spec/values.csv beside them, labelled as signoff's, without comparing the two. build/mc then holds the files below.

| file | contents |
|---|---|
| report.md | the run (time, seed, ngspice seeds, commit, command lines, CPU time) and, for duty_error_pp and freq_mhz, the mean, sigma, mean +- 3 sigma and the worst sample with its ngspice seed, with signoff's duty_mismatch figure quoted beside them |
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

## Jitter

The jitter bench runs the oscillation bench for 200 periods with current sources that stand for the circuit's own noise, white or through a high-pass. `python3 -m aeglay.noise bench` sizes the sources from .noise at each corner's operating point, runs the transient and prints jitter_pct, the rms of the periods of CLK about their mean as a share of the mean period. It is a signoff command bench, because the sizing needs a .noise run and a transient at the same corner:

```
[[bench]]
name = "jitter"
cell = "relaxation_clock"
command = "python3 -m aeglay.noise bench --periods 200 --start 1.5e-6"
```

### Sizing from .noise

`benches/jitter_noise.sp` holds the core in one state. A source holds E1 - E2 at -0.1 V, a quarter of the way along a ramp, so that the current that would charge C_T flows in the source and reads as a voltage through a CCVS. With EN high the operating point has no solution at some corners, so the deck pins the gate line NG through a 1 MH inductor and moves the pin, in a DC sweep, to where it draws no current. With the pin, the operating point solves at every corner without a nodeset. At tt, where it also solves without the pin, the densities of both decks agree within 0.01 % from 1 kHz up. The run fails when the held core sits between its two states (T1 and T2 less than 0.15 V apart).

Six .noise sweeps give the density of three outputs, each referred to its own injection point and to NG. The input-referred density is the output density over the squared transimpedance from that point, so a white current there with the fitted density gives the output density back. aeglay.noise fits non-negative densities, weighing each frequency by its own density:

| source | injection point | fitted to | band |
|---|---|---|---|
| ramp | across C_T, E1 to E2 | the held C_T current, jointly with the bias source | 100 kHz to 30 MHz |
| bias | gate line NG | the held C_T current, jointly with the ramp source | 100 kHz to 30 MHz |
| threshold | B1 and B2, each to VSS | the voltage of each base, jointly with the rise source, with the bias source's share held | 1 MHz to 300 MHz |
| rise | B1 and B2, through a high-pass at 150 MHz | the voltage of each base, jointly with the threshold source, with the bias source's share held | 1 MHz to 300 MHz |

The C_T current holds two parts. Above about 5 MHz it is nearly white. Below, it is many times that (30 times at 1 MHz, tt), and referred to NG it is flat from 100 kHz to 3 MHz. That part is the noise of the reference and the mirror, which reaches every tail through NG and falls off with the bias loop above about 1 MHz. A white source at NG reproduces it with the loop's own shape, and moves both tails and the follower sources together as the real noise does. The threshold source holds the noise of the loads, clamps and followers at the bases, whose difference sets the moment at which the off transistor turns on. The held state has one base on each side, so both bases get the mean of the two fitted densities, and likewise for the rise source. The run fails when a fitted density departs from .noise by more than 30 % anywhere in its band.

Referred to a base, the noise is white up to about 50 MHz, then climbs and levels off above about 400 MHz. The climb is the induced gate noise of the follower sink at that base (MF1 or MF2, 16 by 8 um), which grows with the square of the frequency. In ngspice's noise of each device at B2 of the held state on the extracted tile, the sink MF2 gives 29 % of the output density at 250 MHz at slow and 22 % at tt, against 13 % and 10 % at 10 MHz. A white source cannot follow the climb. On the tile of commit 0660b10 it missed the density of B2 at 282 MHz by 37 % at slow, which stopped the bench in its sizing, and by 20 % at tt.

The rise source adds the climb. Its density at each base is R (f/fc)^2 / (1 + (f/fc)^2), with the corner fc at 150 MHz (RISE_CORNER in aeglay.noise), and R is fitted jointly with the white threshold density. The corner lies inside the band, so the fit sees the shelf level off. From 300 MHz to 1 GHz, beyond the band, the fitted density then lies between 13 % under and 4 % over .noise at both bases at every corner but B2 at fast, where .noise falls and the white part alone lies 13 to 26 % over it. Corners of 100 to 250 MHz fit the threshold band within 12 % at every corner. A corner of 500 MHz fits it within 9 %, but its steeper rise does not level off inside the band and lies up to 119 % over .noise between 300 MHz and 1 GHz at slow.

In `benches/jitter.sp` each rise source is a trrandom current into 1 ohm beside an inductor of 1.061 nH (rise_tau), whose voltage drives 1 A/V into its base. An inductor shapes it because cload must stay the bench's only capacitor. The source must be a current. With a trrandom voltage source anywhere in a deck, ngspice-45 holds every trrandom current source at its first draw. In a deck of a white current into 1 ohm, the rms read 0.904 V, the first draw, in every window with a trrandom voltage source beside it, and 1.01 to 1.04 V without. The deck test fails on a trrandom voltage source.

The sizes below come from the runs of the next section, on the extracted tile of commit 0660b10 with the rise source. The last column gives the worst fit of a white threshold source alone on the same tables.

| corner | ramp (pA/sqrt(Hz)) | bias (pA/sqrt(Hz)) | threshold (pA/sqrt(Hz)) | rise (pA/sqrt(Hz)) | ramp current (uA) | worst fit | white alone |
|---|---|---|---|---|---|---|---|
| tt | 1.508 | 1.959 | 2.455 | 0.938 | 24.97 | 13 % | 20 % |
| slow | 1.444 | 1.854 | 1.909 | 1.318 | 18.27 | 16 % | 37 % |
| fast | 1.505 | 2.008 | 3.287 | 0.796 | 33.73 | 14 % | 14 % |

With the rise source the worst fit at every corner lies at the top of the ramp band, where the fitted ramp density falls 13 to 16 % under .noise at 25 to 28 MHz.

Each source is redrawn every 1 ns with an rms of sqrt(S / (2 x 1 ns)) per draw, for a one-sided density S in A^2/Hz. The bench uses ngspice's trrandom (Gaussian) and not trnoise. ngspice seeds the white and 1/f noise of trnoise from its process id at start-up, and neither `.option seed` nor `setseed` reaches that generator, so every trnoise run is a new draw. This is what signoff's remark "trrandom repeats; trnoise does not" means. trrandom draws from the generator that signoff's `.option seed` sets, so a run repeats exactly. Two runs of 20 periods at tt gave jitter_pct = 0.106937 both times.

Flicker noise below 100 kHz is left out, and so is the base noise above about 500 MHz, which draws every 1 ns do not reach. The record of 200 periods reaches down to about 50 kHz. At 100 kHz, the lower end of the fitted band, the fitted ramp density is already 8 % under .noise at every corner, and the gap grows toward lower frequencies.

### Measurement

The transient is the oscillation bench with the six sources added. It starts as the oscillation bench does, with C_T and the bias nodes pre-charged by `.ic` and EN rising within 0.1 ns, and it runs until 200 whole periods and 3 more, at the hand analysis' frequency and 12 % longer, follow the start of the count at 1.5 us. The margin was 3 % on the schematic, and on an earlier extracted tile, 11 % below the hand frequency, it gave only 185 periods. The tile of commit 0660b10 runs 4.8 to 5.6 % below the hand frequency, and 12 % covers a clock down to 0.9 of it, the lower limit of the hand_formula row. `aeglay.measure.period_jitter` takes every whole period between rising crossings of VDD/2 after the start. It uses the same checks as the frequency measurement, so a missing or extra edge fails the run, and it fails when fewer than 200 periods follow the start or the clock has stopped. `python3 -m aeglay.measure jitter` makes the same measurement on any waveform.txt.

The figures below come from `signoff sim signoff/relaxation_clock.toml jitter --corner CORNER --samples 0 -j 1` on the extracted tile, run on 2026-12-24 in a clone of commit 0660b10 with the rise source of this section uncommitted (signoff 1.6c, ngspice-45), while four to six other simulations shared the machine's eight cores. The CPU time is that of the whole `signoff sim`, user and system time by `/usr/bin/time`, and of the transient as the bench prints it (transient_cpu_s). One run of about 215 periods estimates the rms to within about 5 % (one sigma, 1 / sqrt(2 (N - 1))).

| corner | seed | jitter_pct | rms (ps) | period (ns) | periods | worst fit | run CPU (s) | transient CPU (s) |
|---|---|---|---|---|---|---|---|---|
| tt | 1 | 0.0709 | 73.3 | 103.45 | 213 | 13.0 % | 465.8 | 455.1 |
| slow | 1 | 0.0806 | 99.9 | 123.92 | 215 | 16.3 % | 576.1 | 549.9 |
| slow | 2 | 0.0890 | 110.3 | 123.91 | 215 | 16.3 % | 562.5 | |
| fast | 1 | 0.0591 | 49.8 | 84.18 | 215 | 13.6 % | 374.5 | 363.8 |

`signoff sim --seed` does not draw other noise. With `--samples 0` every run's header sets `.option seed=1` and SIGNOFF_SEED is empty, whatever `--seed` says, so a run at slow with `--seed 1` repeated the one above exactly (the same header, the same waveform.txt byte for byte, 585.1 CPU s). The second seed came from `scripts/step_study.py --run RUN --benches jitter --points slow --seeds 2 --steps 0.1 --jobs 1`, which ran the slow run's transient deck again with the header's seed set to 2. Its CPU time is that of ngspice and the measurement.

The slow corner reads 0.0806 % and 0.0890 % with the two seeds, 19 % and 11 % under the 0.1 % limit of the stretch row. The two seeds differ by 10 %, 1.5 times the one-sigma spread of the difference between two runs (6.8 %). On the schematic the slow corner read 0.1031 % (signoff run of commit 68935fb on 2026-12-23), and the earlier bench from rest read 0.0994 %. Why the extracted tile reads lower at slow was not traced. The stretch row is met at every corner in these runs. At tt and fast, the pinned run of commit a3abcea read 0.0631 % and 0.0577 % on its tile, without the rise source.

The rise source adds little to the jitter. The slow run's transient deck, run again by hand with signoff's start-up file, seed 1 and the rise amplitude set to 0, and measured by `python3 -m aeglay.measure jitter`, read 0.0796 % against 0.0806 %, and its 215 periods followed those of the full run with a correlation of 0.96. The rise source thus adds about 0.013 % in quadrature at slow. What it mends is the sizing, which stopped the bench at slow.

### Checks of the bench

These runs used `python3 -m aeglay.noise bench` at tt with signoff's header, started at 2.5 us, and give about 207 periods each unless noted.

| run | jitter_pct | against |
|---|---|---|
| every source | 0.0775 % (213 periods) | |
| no noise (--scale 0), tt | 0.0027 % (213 periods) | the numerical floor, 29 times below |
| no noise, slow and fast | 0.0011 % and 0.0097 % | 0.1003 % and 0.0673 % with noise |
| ramp source alone, 4 times its amplitude | 0.0456 % | 0.0526 % by hand, a ratio of 0.87 |
| bias source alone | 0.0427 % | |
| threshold sources alone, drawn every 1 ns | 0.0706 % | |
| threshold sources alone, drawn every 0.5 ns | 0.0745 % | 5.6 % more, within the uncertainty |

The hand figure integrates the white current across C_T over each period. Its charge adds to that of the tail, so each period ends late by that charge over the ramp current I_T, and sigma_T = sqrt(S T / 2) / I_T for a one-sided S. With S = 16 x 1.492^2 pA^2/Hz, T = 103.09 ns and I_T = 24.97 uA that is 54.3 ps, or 0.0526 %. A sizing that took a one-sided density as two-sided would have read a ratio of 0.62, and one that did the reverse 1.23. With the ramp source's share taken as a quarter of its run at 4 times, the three sources alone add in quadrature to 0.083 %, against 0.0775 % with all of them.

The floor at fast comes from a pattern of three periods (83.657, 83.670 and 83.673 ns) that repeats because the period is close to 251/3 ns of the 1 ns draw grid. Those checks ran on the earlier bench, which started from rest. There, every period that started after 2 us lay within 6, 8 and 14 ps of the mean of the last 100 at tt, slow and fast, and at slow a period that started after 1.5 us could still be 185 ps off.

The pre-charged start was held to the same test. Runs without noise (`--scale 0`, 150 periods counted from 0.2 us) on 2026-12-23 gave the worst departure from the mean of the last 100 periods below, by the time at which a period starts. The count starts at 1.5 us, where every corner lies within 9 ps, as the earlier bench did from 2 us.

| corner | after 0.9 us | after 1.1 us | after 1.3 us | after 1.5 us | after 2 us |
|---|---|---|---|---|---|
| tt | 28.7 ps | 5.7 ps | 5.7 ps | 5.7 ps | 5.7 ps |
| slow | 533.4 ps | 113.1 ps | 47.9 ps | 8.6 ps | 3.2 ps |
| fast | 10.9 ps | 8.7 ps | 8.7 ps | 8.7 ps | 8.7 ps |

The slow corner settles last, although its gate line NG sits at 0.774 V, close to the 0.78 V of `.ic`. The bias levels that `.ic` holds are those of tt, 27 C, so some other node starts farther from its level at slow, 85 C. Which one was not traced.

`tests/test_jitter_sizing.py` holds the sizing to .noise on two static cases. In `tests/cases/noise_rc.sp`, a 10 kohm resistor with 1 pF, .noise integrates to kT/C within 0.1 %, and a trrandom current sized from it gives a transient variance of 0.984 times the .noise density integrated over the same band (weighed by the spectrum of a sample held for one draw). The same run with the density doubled or halved reads 2.0 or 0.5 and must fail the 20 % tolerance. In `tests/cases/noise_core.sp`, relaxation_core held the same way at tt, with the rise sources of `benches/jitter.sp` placed in a copy of the deck, the summed variance of B1 and B2 is 0.96 of .noise (drawn every 1 ns over 1.5 us), and the C_T current averaged over 50 ns windows, about one ramp, is 1.03 of .noise (drawn every 5 ns over 12 us). The windowed check resolves about 10 %. Over six seeds it read 0.93 to 1.18, so it catches a factor of 2 and not a small error. The rise sources alone, at 4e-24 A^2/Hz, give B1 and B2 a variance of 1.02 times that of their transimpedance weighed by the high-pass and the hold of one draw, and 2.03 and 0.51 with the density doubled or halved, which must fail. On tables of four sources of known density, the sizing finds each density within 1e-5, and it fails when one frequency of the ramp or either base is 2 or 0.5 times the sources' density. A density 1.45 times the sources' at one frequency leaves a fit error of 28.7 to 29.6 % and passes, and 1.5 times leaves 31 to 32 % and fails, at either base and in the ramp band.

### Cost

On the extracted tile of commit 0660b10 with the rise source, a whole run at a corner cost 375 to 576 CPU seconds, nearly all of it the transient, and the three corners 23.6 CPU minutes (Measurement). The sizing took 2.1 s at tt, 3.0 s at fast and 16.4 s at slow. Why slow takes longer was not traced. The rise sources draw at the times of the other four, so they add no breakpoints. The pre-charged start saves little, because the 200 periods and not the start make the transient. At slow the transient then ran 27.46 us in place of 27.96 us, 1.8 % shorter. The two benches were run side by side on 2026-12-23, each by `signoff sim signoff/relaxation_clock.toml jitter --schematic --samples 0 --corner slow` on a core of its own while other simulations shared the machine, the earlier one in a worktree of commit bb5ee11. The transient took 425.9 s from rest and 422.4 s from the pre-charged start, 0.8 % less, and read 0.0994 % and 0.1031 %.

The draws every 1 ns cost about 20 % (3 us at tt took 38.2 s with them and 31.8 s without), because ngspice restarts its step at each draw. Without them, 200 periods after the settling still cost about 240 s at tt at the 0.1 ns maximum step. About 150 periods at every corner would fit in 12 CPU minutes, with a one-sigma uncertainty of about 6 %, but the slow corner reads within 20 % of its limit, so the bench keeps 200.

## Where the time goes

The table below comes from the whole `.ci/run` on a fresh clone of commit 2f45d49, pinned to two cores (`taskset -c 0,1`, HOME empty, beside ../shared) on 2026-12-24. No other run shared the machine, apart from 12 s of the extraction tests during its klayout-pex step. It took 48 min 15 s of wall time and 4,982 CPU s (83.0 CPU minutes, 4,899 s user and 83 s system by `/usr/bin/time`), and ended in SIGNOFF PASS with exit 0. `scripts/cpu_profile.py record` ran it on a third core and read every process under it from /proc every 0.1 s, and `scripts/cpu_profile.py table` gave each process's CPU time to the bench or fault whose folder it names, or else to the step of .ci/run that started it.

```
taskset -c 2 build/venv/bin/python scripts/cpu_profile.py record --out profile.json -- \
    taskset -c 0,1 /usr/bin/time -v env HOME=$(mktemp -d) bash .ci/run
build/venv/bin/python scripts/cpu_profile.py table profile.json --run build/signoff/relaxation_clock
```

| item | ngspice runs | CPU (s) | on commit 6a3de3c |
|---|---|---|---|
| Python environment (pip, both environments already listed) | 0 | 48.8 | 24.2 |
| layouts and netlists | 0 | 59.1 | 80.8 |
| tests (644, 583 before) | 11 | 54.7 | 50.7 |
| klayout-pex (extraction of the filled tile, bench at tt, 27 C) | 1 | 318.0 | |
| own checks (matching, fill keep-out, plane) | 0 | 2.5 | 2.3 |
| signoff DRC with density | 0 | 26.4 | 21.7 |
| signoff LVS and extraction | 0 | 6.8 | 5.4 |
| signoff itself (copies, netlists, judging) | 0 | 25.8 | 22.0 |
| bench oscillation (nine points, tt for the supply row, 30 samples) | 40 | 783.9 | 702.2 |
| bench line | 9 | 306.2 | 308.1 |
| bench startup | 9 | 247.1 | 215.3 |
| bench stress | 9 | 377.2 | 305.3 |
| bench drift | 3 | 150.5 | 147.6 |
| bench anchor | 1 | 14.4 | 18.0 |
| bench jitter at 0.1 ns (sizing and transient, all three corners) | 6 | 1,566.9 | 1,472.2 |
| fault ring_deleted | 0 | 63.3 | 75.1 |
| fault dummy_deleted | 0 | 67.2 | 70.5 |
| fault ring_spacing_cut | 0 | 79.0 | 89.6 |
| fault tail_widened | 30 | 532.5 | 560.8 |
| fault duty_edges_swapped | 1 | 17.1 | 17.7 |
| fault timing_cap_open | 0 | 33.3 | 40.3 |
| fault timing_cap_open_frequency | 9 | 196.7 | 225.5 |
| clean copy of the command faults, and processes of no item | 0 | 1.1 | 1.5 |
| sum of the items | 129 | 4,978.3 | 4,456.8 |
| reaped by the run's root process and seen in no sample | | 3.6 | 2.8 |
| the run, by its own accounting | | 4,981.9 | 4,459.6 |

The items sum to within 0.1 % of the run. The benches take 3,446 CPU s, 69 % of the run, the faults 990 s, 20 %, and the klayout-pex step 318 s, 6 %. The klayout-pex step took 5 min 16 s of wall time on one core, and the signoff step 40 min 34 s.

The run is 7 min 24 s longer than that of commit 6a3de3c, 13 min 15 s over the plan's 35 minutes for the relaxation clock alone, and stands in signoff/pending as `aeglay:ci:pinned_time`. Of the 522 CPU s more, the klayout-pex step takes 318 s and its environment's install 25 s. The benches took 282 s more with the same decks, netlists and figures, and the faults 91 s less, which is the spread between two runs of the same benches rather than a change of them. A run of commit 7fa6582 beside a second CI run on five other cores took 50 min 11 s and 5,294 CPU s. No bench, corner or sample was cut to win the time back, because the 35 minutes are the plan's share of CI's 60 and no limit of the specification.

The same pinned run on a fresh clone of commit b249b0d (2026-12-25, HOME empty, in /tmp, so that signoff's lock check had no ../shared to compare and read N/A), with the hand-over views, took 46 min 20 s of wall time and 4,833 CPU s (80.5 CPU minutes, 4,783 s user and 50 s system by `/usr/bin/time`), and ended in SIGNOFF PASS with exit 0. It was not profiled item by item. Its steps took 42 s for the Python environments, 49 s for the layouts, netlists, LEF and symbol, 64 s for the 766 tests, 4 min 40 s for klayout-pex, 39 min 3 s for signoff (DRC 32 s, LVS and extraction 42 s each, spec 1,757 s, faults 583 s) and 1 s for the Verilog model and the datasheet. The views add the lef and rebuilt checks, which take under a second, and 122 tests. The run is 1 min 55 s shorter than that of commit 2f45d49, within the spread between two runs of the same benches, and 14 min 20 s over the plan's 32 minutes for the relaxation clock.

The run of commit 5d13256, with the jitter bench at 0.2 ns as well, took 28 min 39 s and 3,138 CPU s, with 591.5 CPU s of jitter. Keeping the jitter bench at 0.1 ns (Maximum step) costs 3 min 33 s of pinned wall time, and the jitter bench 367 CPU s more. The worst figures of the other rows, and the frequency at each of the nine points, are equal in the two runs, and the CPU times of the other items moved by less than 50 s each.

Against the run of commit c6e463f with every bench at 0.1 ns (53 min 8 s, 95.3 CPU minutes), the signoff step's benches went from 2,003 s to 1,289 s of wall time and its faults from 1,080 s to 545 s. No row, corner, sample, period count or fault changed.
