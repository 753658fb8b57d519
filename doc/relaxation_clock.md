# Relaxation clock

`relaxation_clock` is the 10 MHz reference clock of the tag. An emitter-coupled npn13G2 multivibrator sets the period, a V_BE/R reference sets its tail currents through a replica-biased mirror, and a comparator and CMOS buffer turn the core's swing into CLK. Every MOS device is a thick-oxide (hv) device, because the supply reaches 2.75 V. `aeglay.blocks.relaxation_clock.relaxation_clock()` writes the whole block as one flat subcircuit, and `make netlist` places it in `build/netlist/relaxation_clock.spice`. The tile is not drawn yet.

## Ports

| port | direction | function |
|---|---|---|
| VDD | supply | 2.5 V, 2.25 to 2.75 V |
| VSS | supply | ground and substrate |
| EN | input | CMOS level; high enables the clock, low removes every bias current and holds CLK low |
| CLK | output | CMOS clock, 0 to VDD, high while Q1 conducts; budgeted to drive 100 fF |

## Circuit

### Core

The core is that of doc/analysis.md, with the same devices and sizes except C_T. The four cap_cmim units are 22.355 um square in the block (2.98 pF in all), against 22.515 um in the core bench, which centres the block at 9.70 MHz. Its mirror outputs (five units per tail, one per follower source and one for VCAS) hang on the gate line NG.

### Reference

The reference is a V_BE/R cell. The hv NMOS follower MNF holds R_REF (eight rppd units of 1 x 54.67 um, 112.9 kohm at 27 C) at the V_BE of QREF, and its drain current returns through the PMOS diode MP0 as I_REF. QREF is eight npn13G2 of Nx = 4, and the PMOS unit MPY gives it one eighth of I_REF. Its current density is therefore 1/256 of that of one unit at I_REF, and its V_BE is that unit's less NF V_T ln 256. The cell thus gives I_REF = (V_BE - c V_T) / R_REF with c = 5.645, the law that the analysis chose for a flat frequency (c = 5.651 there).

| quantity | value at tt, 27 C |
|---|---|
| I_REF | 4.97 uA |
| V_BE/R node X | 0.561 V |
| QREF current | 0.62 uA in 32 unit areas |

An hv NMOS (MNC) cascodes QREF, with its gate two V_BE above VSS (DW1, DW2, fed by MPW). QREF then sees about one V_BE, and the cascode stands any voltage that the start-up puts on Y. A 0.1 pF cap_cmim (8 um square) on Y keeps the cell's loop stable. With a 3 um square in its place the cell oscillated in simulation (tt, 27 C).

The start-up senses the cell's own current. MPS, a copy of four PMOS units, pulls the node S up against MSD, an hv NMOS of 0.3 x 80 um whose gate is EN. While the cell is off, S stays low and the PMOS kick MKICK lifts Y until MNF conducts. Once the cell runs, S rises to within 30 mV of VDD and the kick is off.

### Replica-biased mirror

The mirror's reference unit MR has its drain held near the emitter level VDD - V_F - V_BE, so that it sees about the same drain voltage as the tails at every supply. A replica follower QRF, with its base at VDD and one mirror unit below it, gives the level BR = VDD - V_F, and the hv NMOS cascode MCAS, gated by BR, holds the drain of MR one V_GS below it. MR's current returns through the PMOS mirror MPH-MPJ and the NMOS mirror MNJ-MNG, which sinks it from NG. I_REF (MPO, eight PMOS units) feeds NG, so NG integrates the difference, and its own gate capacitance makes it the loop's only slow node.

The body effect of MCAS leaves MR's drain about 0.25 V below the emitter level at tt. That costs about 0.3 % of tail current, nearly the same at every supply, and the line sensitivity stays under 0.4 %/V.

### Output

An hv NMOS differential pair (MCP1, MCP2) compares B1 and B2 with a tail of two mirror units. PMOS diode loads on both sides are mirrored to a push-pull output CO, which is high while Q2 conducts. The inverter IB1, a NAND with EN and the driver IDRV (3 and 8 um, 0.45 um long) follow to CLK. The PMOS of IB1 is 3 um wide, which puts its threshold near the middle of CO's swing and brings the skew between the rising and falling edges of CLK under 0.1 ns at tt.

### Enable

EN low holds the PMOS line P and VCAS at VDD and pulls Y, the gate line NG and the comparator output CO to VSS. Every bias current stops, VCAS stays high while the tails come up, and the NAND holds CLK low.

## Results

The figures below come from `signoff run signoff/relaxation_clock.toml` on 2026-12-23 (signoff 1.6c, ngspice-45, commit a1ddb78), on the schematic, because the tile does not exist yet. The jitter row comes from a later run of its bench alone with the pre-charged start (doc/benches.md, Jitter). Each row holds at tt, slow and fast, each at -40, 27 and 85 C.

| row | limit | schematic, worst | where |
|---|---|---|---|
| frequency | 8 to 12 MHz | 8.055 and 11.953 MHz | slow, 27 C and fast, -40 C |
| duty_mismatch, mean +- 3 sigma of 30 samples | +-2 pp | -0.64 to +0.88 pp | tt |
| duty_corners | +-2 pp | +0.43 pp | fast, 85 C |
| supply_current | 200 uA | 112.1 uA | tt |
| line_sensitivity | +-5 %/V | +0.18 %/V | fast, 85 C |
| startup | 2 us | 1.47 us | slow, 27 C |
| vce_margin | 1.4 V | 1.241 V | slow, -40 C |
| temperature_drift (stretch) | 2 % | 0.30 % | fast |
| jitter (stretch) | 0.1 % of the period | 0.1031 %, missed | slow |
| hand_formula (project) | 0.9 to 1.1 | 0.992 and 1.010 | slow, 27 C and fast, 85 C |
| duty_anchor (project) | 2.1 to 2.7 pp | +2.46 pp | tt |

The frequency at each point follows, in MHz. doc/frequency_temperature.png draws it.

| corner | -40 C | 27 C | 85 C |
|---|---|---|---|
| tt | 9.717 | 9.699 | 9.707 |
| slow (ss, wcs, 2.25 V) | 8.061 | 8.055 | 8.073 |
| fast (ff, bcs, 2.75 V) | 11.953 | 11.917 | 11.910 |

The frequency row is the tightest. Its margins are 0.69 % at slow, 27 C and 0.39 % at fast, -40 C, and the extracted wiring capacitance will take part of them. The typical frequency moves by 0.19 % over temperature, where the analysis of the core had expected it flat. The drift bench reads the same 0.19 % at tt from one deck, and 0.22 % at slow and 0.30 % at fast, which match the nine frequencies above. The line sensitivity of 0.02 to 0.18 %/V is well inside the 0.4 %/V that the frequency window needs (doc/analysis.md).

Every binding row is met on the schematic. Each stays open in signoff/pending until the tile exists, because the rows must hold after extraction. The stretch row jitter is missed at slow, and stands in signoff/pending as `aeglay:stretch:jitter`.

The jitter row reads 0.079 % at tt, 0.103 % at slow and 0.066 % at fast, from 207 to 209 periods each. One run estimates the rms to within about 5 %, so the slow corner sits on its limit. The earlier bench, which started from rest, read 0.099 % there. doc/benches.md (Jitter) describes the sizing of the noise sources and the checks of the bench.

### Monte Carlo

The 30 samples of duty_mismatch have a mean of +0.12 pp and a sigma of 0.25 pp (doc/duty_samples.png). A longer run, `make mc RUNS=300 SEED=7`, drew 300 other samples (ngspice seeds 70001 to 70300) and gave a mean of +0.06 pp, a sigma of 0.20 pp and mean +- 3 sigma of -0.55 to +0.67 pp. Its frequency has a sigma of 0.097 MHz (1.0 %) about 9.69 MHz. doc/monte_carlo.md holds that report with its histograms. Its latest run, on commit bb5ee11, repeated these figures exactly and took 6584 CPU s for 304 runs on 4 cores, 21.7 s a run while other simulations shared the machine (5737 CPU s in the first run).

### Crossings

doc/crossings.md runs the oscillation, start-up and stress benches at fifteen crossings of process, passives, HBT and supply, four of them with the hv MOS corners sf and fs. No crossing misses a row. The frequency follows the passives. The mixed hv MOS corners take it 0.007 MHz above and 0.006 MHz below the locked corners' 8.055 to 11.953 MHz, the duty to +0.60 pp and the start-up to 1.67 us.

### Planted faults

| fault | planted by | caught by | figure in report.json |
|---|---|---|---|
| tail_widened | tests/faults/tail_widened.patch draws each unit of the E1 tail 18.88 um wide in place of 16 um | duty_mismatch | mean +- 3 sigma of +3.52 to +5.12 pp |
| duty_edges_swapped | tests/faults/duty_edges_swapped.patch swaps the rising and falling crossings | duty_anchor | -2.46 pp |
| ring_deleted, dummy_deleted, ring_spacing_cut | patches to the guard ring, the pair's row and the npn13G2 row generator (doc/primitives.md) | the matching check on every primitive cell, DRC | |

With tail_widened the E1 tail carries 1.18 times the current of the E2 tail. CLK is high while Q1 conducts, and that half period ends when the E2 tail has ramped C_T, so the duty moves by 1.18 / 2.18 - 0.5 = +4.13 pp. A schematic run of the oscillation bench at tt, 27 C with the patch read +4.254 pp against +0.054 pp without it (signoff sim on 2026-12-23), a shift of +4.20 pp. Over the 30 samples of the fault run the mean moved from +0.12 to +4.32 pp, the same shift.

## Benches

| bench | deck | figures | CPU time of one run at tt, 27 C |
|---|---|---|---|
| oscillation | benches/oscillation.sp | freq_mhz, duty_error_pp, supply_ua, hand_ratio | 18 s |
| line | benches/line.sp | line_pct_per_v | 36 s |
| startup | benches/startup.sp | startup_us | 43 s |
| stress | benches/stress.sp | vce_max_v | 45 s |
| drift | benches/drift.sp | drift_pct | 53 s |
| anchor | tests/cases/anchor.sp | duty_error_pp with unequal tails | 18 s |
| jitter | benches/jitter_noise.sp, benches/jitter.sp | jitter_pct | 327 s (see below) |

The times are user CPU seconds of one ngspice thread, measured by rerunning a bench's tt, 27 C deck with `/usr/bin/time` (oscillation, line and drift on 2026-12-23, the others on 2026-12-22). The oscillation, line, drift and anchor benches start with the bias pre-charged (doc/benches.md), which brought one oscillation run from 31 s to 18 s.

The jitter bench sizes its sources in 2 to 4 CPU s and then runs 19.1 to 27.5 us of transient from the pre-charged start, which took 325 s at tt, 390 s at slow and 269 s at fast in its run of 2026-12-23. The earlier bench started from rest and took 372 s, 450 s and 321 s in the signoff run of the same day. Run side by side at slow, the two took 425.9 s and 422.4 s, so the pre-charged start saves under 1 % (doc/benches.md, Jitter).

A whole `signoff run` makes 39 oscillation runs (nine points and 30 Monte Carlo samples), nine runs of line, startup and stress, three of drift and jitter, the anchor twice (once under duty_edges_swapped), 30 oscillation runs under tail_widened and the npn_pair checks. On 8 cores the run of 2026-12-23 (commit da2cdab) took 76.9 CPU minutes (4552 s user and 59 s system, by `/usr/bin/time`) and 23 min 28 s of wall time. That is over the plan's budget of 70 CPU minutes for signoff. The single-run times above add up to about 62 minutes. The three jitter transients took 1143 s in this run against 1002 s in their first runs on a quieter machine, which suggests that the rest is the slowing of each run while eight run at once. The fault tail_widened runs its 30 samples on one core, so it alone takes about 11 minutes of the wall time.

The whole of `.ci/run` on a fresh clone pinned to two cores (`taskset -c 0,1`, HOME empty, beside ../shared) took 36 min 32 s of wall time and 62.2 CPU minutes (3705 s user, 25 s system, by `/usr/bin/time`) on commit 67b92b2 on 2026-12-23, while other simulations ran on the machine's other six cores. Its signoff step took 35 min 58 s, of which the benches took 1517 s and the planted faults 641 s, and its 256 tests passed. With the seven primitive cells of the npn13G2 rows and the hv MOS mirrors (commit ef7ea3d, doc/primitives.md), the same pinned run took 36 min 36 s and 62.8 CPU minutes (3737 s user, 30 s system) on 2026-12-23, with 320 tests. The cells' DRC, LVS and extraction took 29 s, 24 s and 24 s of the signoff step, and the planted faults 612 s, of which the rebuild of all seven cells in the layout faults' copies is a part. With the resistor and capacitor cells added (commit 2c96d00, eleven primitive cells), it took 37 min 47 s and 65.0 CPU minutes (3869 s user, 33 s system), with 360 tests. DRC took 30 s, LVS and extraction 41 s each, the benches 1570 s and the planted faults 614 s. With the router and `router_demo` added (commit b734fbe), it took 38 min 41 s and 65.7 CPU minutes (3909 s user, 35 s system), with 395 tests. The same run on commit b847fc1, before the jitter bench started pre-charged, took 36 min 42 s and 63.2 CPU minutes, so the pre-charged start did not shorten CI measurably. A second clone on the other six cores at the same time as that earlier run took 22 min 27 s and 65.5 CPU minutes.

doc/benches.md describes the decks and aeglay/measure.py.
