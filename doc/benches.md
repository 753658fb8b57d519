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
| oscillation | EN steps high at 10 ns with C_T pre-charged, 2.8 us | freq_mhz, duty_error_pp and supply_ua over the last 8 whole periods, hand_ratio against the analysis |
| line | the oscillation run at 2.25 V and at 2.75 V | line_pct_per_v, the change over the mean frequency per volt |
| startup | EN steps high at 0.1 us from rest, 4 us | startup_us |
| stress | EN low, high at 0.2 us, low at 2.2 us, high again at 2.7 us, 4.2 us | vce_max_v over every npn13G2 of the block |
| anchor (tests/cases) | the oscillation run with 2.5 uA more in the E1 tail | duty_error_pp, which must read +2.4 pp |

Every bench starts from rest with EN low. An operating point with EN high had no solution at some corners and in most Monte Carlo samples (ngspice ended in "timestep too small" after gmin and source stepping), so the bias is brought up in the transient instead. The pre-charge of C_T sits near the level that the emitters take while EN is low, 0.2 V apart, for the same reason.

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
