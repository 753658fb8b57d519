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

The benches of the relaxation clock are not built yet. When they are, each is a plain ngspice deck in `benches/` as the plan's Benches section describes, and each also follows the two rules below. Both rules come from the second review of the plan (doc/design_review.rst), and both stand as open rows in `signoff/pending` until the benches that follow them exist.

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
