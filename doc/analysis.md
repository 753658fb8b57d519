# Relaxation clock analysis

The relaxation clock is an emitter-coupled multivibrator. A cross-coupled npn13G2 pair (Q1, Q2) has the timing capacitor C_T between its emitters E1 and E2, and an hv NMOS tail of current I_T on each emitter. Each collector reaches its load through a cascode (Q5, Q6) biased at VCAS. The load is a string of rppd units, R_A from VDD to the tap T and R_B from T to the clamp node L, with a diode-connected npn13G2 (D1, D2) clamping L one V_BE below VDD. The followers Q3 and Q4 take the taps to the opposite bases (B2, B1), and each has its own hv NMOS source.

`aeglay.analysis.relaxation` holds the hand analysis of this core. It reads the corners from `signoff/relaxation_clock.limits.toml` and the corner values (rsh_rppd, cap_carea, vbic_is and the model cards) from the kit's model files under `$PDK_ROOT`, so nothing of the kit is typed into it. It decides the sizes in `aeglay.blocks.relaxation_core.CoreSize` and the reference in `aeglay.analysis.relaxation.Reference`, and `make test` holds those committed values to what the design functions give.

## The core schematic

`aeglay.blocks.relaxation_core.relaxation_core()` writes the core as the subcircuit `relaxation_core`. `make netlist` places it in `build/netlist/relaxation_core.spice`. Every mirror output repeats the reference unit, so the ratios are whole numbers and no instance carries `m=`.

| port | function |
|---|---|
| VDD | supply, 2.25 to 2.75 V |
| VSS | ground and substrate |
| IREF | drain and gate of the mirror's reference unit, fed by the bench |

| device | size | count | nets |
|---|---|---|---|
| Q1, Q2 pair | npn13G2 Nx = 1 | 2 units each | C1 B1 E1, C2 B2 E2 |
| Q5, Q6 cascodes | npn13G2 Nx = 1 | 2 units each | L1 VCAS C1, L2 VCAS C2 |
| Q3, Q4 followers | npn13G2 Nx = 1 | 1 unit each | VDD T1 B2, VDD T2 B1 |
| D1, D2 clamps | npn13G2 Nx = 1, diode | 1 unit each | VDD VDD L1, VDD VDD L2 |
| R_A, R_B | rppd w = 1 um, l = 15.2 um (3975 ohm) | 2 and 3 units per side | VDD to T, T to L |
| C_T | cap_cmim 22.515 x 22.515 um (764 fF) | 4 units, 2 each way round | E1 and E2 |
| R_CAS | rppd w = 0.5 um, l = 155 um (78.9 kohm) | 1 | VDD to VCAS |
| tails | sg13_hv_nmos w = 16 um, l = 8 um | 5 units each | E1, E2 |
| follower sources | sg13_hv_nmos w = 16 um, l = 8 um | 1 unit each | B1, B2 |
| VCAS source | sg13_hv_nmos w = 16 um, l = 8 um | 1 unit | VCAS |
| mirror reference | sg13_hv_nmos w = 16 um, l = 8 um | 1 unit | IREF |

The tap ratio k = R_A / (R_A + R_B) is 2/5, a ratio of equal units. Half of the C_T units are drawn each way round, so that both plates see E1 and E2 alike. VCAS is set by R_CAS and one mirror unit at about 0.4 V below VDD, which leaves about 0.3 V across the conducting pair transistor and 0.4 V across the conducting cascode.

In the core bench an ideal current source feeds IREF, set at each point to the current of the reference law I_REF = (V_BE,REF - c V_T) / R_REF, with R_REF an rppd of w = 1 um and l = 437.35 um (112.4 kohm at 27 C), c = 5.651, and the reference npn13G2 one unit carrying I_REF, so that its current density is 0.379 of that of a clamp diode at tt and 27 C. The whole block builds this law as a V_BE/R cell (doc/relaxation_clock.md).

## Frequency

While Q1 conducts it carries both tail currents, the clamp holds L1 at VDD - V_D, and the tap T1 falls by k V_D. The emitter of the off transistor falls at I_T / (C_T + C_E) until the off transistor regenerates. That happens once it carries I_on = epsilon V_T / R_A, where the loop gain through R_A and the follower reaches one. Each ramp therefore stops short of k V_D by delta = V_T ln m with m = 2 I_T / I_on. The switch itself takes a time t_s, in which the taps and clamp nodes swing through their resistors. The half period is

    T / 2 = (2 C_T + C_E) (k V_D - delta) / I_T + t_s

V_D is the clamp diode's V_BE at 2 I_T less the string current V_D / (R_A + R_B). I_T is five reference units, corrected for the tail's drain voltage by lambda = 1.23 %/V about the reference unit's gate voltage.

V_BE comes from the VBIC card of npn13G2 in the kit (IS, NF with TNF, EA, XIS, VER, VEF, RE with XRE), scaled by the corner's vbic_is and vbic_re. The rppd resistance is rsh_rppd l / (w + 0.012 um) plus two heads of 35e-6 / w ohm, with the kit's tc1 and tc2 on the body and tc1rc on the heads. The cap_cmim capacitance is cap_carea w l plus 2 CJSW (w + l), with TC1 and TC2. Against their own simulations (tables in tests/cases, written by the decks in benches/) V_BE agrees within 0.4 mV over five currents, three corners and three temperatures, the resistance within 0.2 % and the capacitance within 0.1 %.

Five constants were fitted once to simulation and are then held fixed. The last, V_W, belongs to the whole block on its extracted tile (The whole block, below).

| constant | value | from |
|---|---|---|
| epsilon, turn-on factor | 0.438 | tt, 27 C, I_REF = 5 uA, C_T of 4 and of 2 units of 21.5 um (tests/cases/core_fit.csv) |
| t_s, switch delay | 2.228 ns | the same two runs |
| sigma, sag of the conducting emitter before a switch | 1.099 V_T | the lowest emitter voltage of the first run |
| C_E, emitter node to ground | 20 fF | the ramp slope of the first run |
| lambda and V_GS of the mirror unit | 1.23 %/V, 0.8025 V at 27 C, -0.576 mV/K | a DC sweep of one unit against five at tt |
| tail knee | 0.30 V | the drain voltage at which the tail current is 1.5 % below its value at 1 V, ss, -40 C |
| V_W, charge voltage of the switching nodes' wiring | 0.349 V | the oscillation bench at tt, 27 C on the extracted tile of commit 0660b10, 9.671 MHz (`signoff sim`, 2026-12-24, tests/cases/block_points.csv and tile_wiring.spice) |

A fixed m was tried first. It met the tt, 27 C run but read 2.3 % low at fast, -40 C and 3.4 % high at fast, 85 C with a constant reference current, with the wrong sign of drift. Scaling m with the loop-gain current, and taking the switch time apart from the ramp, brought every point of that set within 2.4 %.

## Temperature and the reference

I_T and the ramp k V_D - delta both fall as the temperature rises, so the reference is chosen to make I_T / (k V_D - delta), and with it the frequency, flat to first order. `flat_reference()` solves for the c that makes the typical frequency equal at -40 and 85 C, with R_REF adjusted so that I_REF stays 5 uA at 27 C, and gives c = 5.651. Only the combination c - ln(rho) enters the current to first order, where rho is the reference's current density over the clamp's, so the density ratio of 0.379 is set by the reference device (one unit at I_REF) and c follows from it. With V_BE,REF and V_D drawn from the same kind of junction, a shift of the HBT corner moves I_T and the ramp together, and the analysis gives -0.06 % at hbt wcs and +0.05 % at hbt bcs.

`centred_size()` then picks the side of the C_T units, on the 5 nm grid, that centres the typical frequency at 9.70 MHz. It gives 22.515 um and 9.698 MHz.

## Analysis against simulation

The table compares the analysis with `benches/core_oscillation.sp` at the nine points, run by `make core` (ngspice-45, each point in its own folder under build/runs/core with the kit's .spiceinit and one thread). The simulated figures are those of tests/cases/core_points.csv, written by that run on 2026-12-22. The frequency comes from ten whole periods between the third and thirteenth rising crossings of E1 - E2, the swing is the peak-to-peak of E1, and every figure is taken over the same ten periods. Each cell of the last three columns reads analysis / simulation.

| corner | temp (C) | f analysis (MHz) | f simulated (MHz) | ratio | swing (V) | lowest E (V) | largest V_CE (V) |
|---|---|---|---|---|---|---|---|
| tt | -40 | 9.661 | 9.646 | 0.9984 | 0.514 / 0.524 | 0.587 / 0.582 | 1.208 / 1.219 |
| tt | 27 | 9.698 | 9.704 | 1.0006 | 0.420 / 0.432 | 0.792 / 0.790 | 1.029 / 1.040 |
| tt | 85 | 9.661 | 9.810 | 1.0154 | 0.336 / 0.340 | 0.986 / 0.995 | 0.885 / 0.886 |
| slow | -40 | 8.024 | 7.950 | 0.9908 | 0.514 / 0.526 | 0.330 / 0.322 | 1.214 / 1.228 |
| slow | 27 | 8.056 | 8.016 | 0.9951 | 0.421 / 0.435 | 0.531 / 0.527 | 1.037 / 1.053 |
| slow | 85 | 8.028 | 8.122 | 1.0117 | 0.338 / 0.344 | 0.722 / 0.728 | 0.895 / 0.895 |
| fast | -40 | 11.835 | 11.926 | 1.0077 | 0.517 / 0.521 | 0.838 / 0.839 | 1.205 / 1.214 |
| fast | 27 | 11.877 | 11.979 | 1.0085 | 0.422 / 0.430 | 1.046 / 1.048 | 1.024 / 1.033 |
| fast | 85 | 11.827 | 12.089 | 1.0222 | 0.336 / 0.338 | 1.243 / 1.254 | 0.879 / 0.880 |

Every figure lies within 2.3 % of simulation for the frequency and within 3.5 % for the levels, inside the 10 % that the analysis must meet. `make test` holds the frequency to 5 % and the levels to 10 % against this table.

The analysis does not follow the simulated temperature drift. It reads the typical frequency flat (9.661, 9.698, 9.661 MHz), while the simulation rises by 1.7 % from -40 to 85 C. The turn-on factor and the switch delay are taken as independent of temperature, and the residue of 1.5 % at 85 C is the part of the drift that they leave out. By the analysis' own sensitivity of -3.5 % drift per unit of c, a c near 6.13 would flatten the simulated drift. That correction is left for the whole block, whose real reference brings its own temperature terms.

The largest V_CE belongs to the cascode, at the moment its pair transistor turns on. Its current then passes V_T / (R_A + R_B), where the drop across the string and the rise of its own V_BE balance, so V_CE,max = VDD - VCAS - V_T + V_BE(V_T / (R_A + R_B)). Above about 60 C the follower, at k V_D + V_F, takes over.

The operating points of the analysis at every corner and temperature follow. The tail headroom is the lowest emitter voltage less the 0.30 V tail knee.

| corner | temp (C) | I_REF (uA) | I_T (uA) | clamp (uA) | V_D (V) | delta (mV) | k V_D - delta (V) | tail headroom (V) | largest V_CE (V), device | planned reference V_CE (V) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 6.11 | 30.56 | 19.61 | 0.818 | 80.4 | 0.247 | 0.287 | 1.208, cascode as its pair turns on | 0.794 |
| tt | 27 | 5.00 | 25.06 | 13.18 | 0.734 | 92.1 | 0.202 | 0.492 | 1.029, cascode as its pair turns on | 0.708 |
| tt | 85 | 3.97 | 19.96 | 7.68 | 0.647 | 97.7 | 0.161 | 0.686 | 0.885, follower | 0.626 |
| slow | -40 | 5.59 | 27.87 | 17.75 | 0.822 | 80.5 | 0.249 | 0.030 | 1.214, cascode as its pair turns on | 0.798 |
| slow | 27 | 4.59 | 22.94 | 12.00 | 0.740 | 92.2 | 0.204 | 0.231 | 1.037, cascode as its pair turns on | 0.714 |
| slow | 85 | 3.67 | 18.37 | 7.07 | 0.654 | 98.1 | 0.164 | 0.422 | 0.895, follower | 0.633 |
| fast | -40 | 6.76 | 33.92 | 21.96 | 0.816 | 80.4 | 0.246 | 0.538 | 1.205, cascode as its pair turns on | 0.791 |
| fast | 27 | 5.52 | 27.76 | 14.73 | 0.731 | 92.1 | 0.200 | 0.746 | 1.024, cascode as its pair turns on | 0.705 |
| fast | 85 | 4.37 | 22.03 | 8.53 | 0.643 | 97.6 | 0.160 | 0.943 | 0.879, follower | 0.622 |

The clamp carries 7.1 uA at its weakest (slow, 85 C), so 2 I_T (R_A + R_B) stays above V_D at every corner.

## Duty

While Q1 conducts, E2 ramps on the second tail, so that half period is (2 C_T + C_E)(k V_D - delta) / I_T2 + t_s, and the other half has I_T1 in its place. The same pair, followers and load strings set both ramps, so the V_BE offsets of the pair cancel and do not enter the duty. What remains is the tail ratio, I_T1 / (I_T1 + I_T2) less the switch delay's share, and the skew of the output stage over the period. `duty_error()` gives +0.238 pp for 1 % more current in the first tail and +0.97 pp for 1 ns of skew at 9.7 MHz.

The sign is anchored on a known asymmetry. The test deck tests/cases/core_duty.sp adds an ideal 2.5 uA beside the E1 tail, which makes the tails 27.56 and 25.06 uA, and measures the share of ten periods in which B1 is above B2. It read +2.388 pp (tt, 27 C, tests/cases/core_duty.csv, 2026-12-22), where the analysis gives +2.268 pp and the bare current ratio +2.38 pp.

## Budgets

| quantity | figure | budget | source |
|---|---|---|---|
| supply current of the core, tt, 27 C | 70.3 uA (simulated 70.3 uA) | | analysis and core_points.csv |
| planned reference cell, two legs | 10.0 uA | | analysis |
| planned comparator | 20.0 uA | | plan |
| CLK into 100 fF at 10 MHz | 2.5 uA | | 100 fF x 2.5 V x 10 MHz |
| supply current, whole block | 102.8 uA | 200 uA | sum |
| device area of the core and R_REF | 5025 um2 | 20,000 um2 for the tile | analysis, before routing, rings and spacing |
| lowest emitter voltage, slow, -40 C, 2.25 V | 0.330 V (simulated 0.322 V) | 0.30 V tail knee | 0.030 V of headroom in the analysis, 0.022 V in simulation |
| largest V_CE of the core, any corner | 1.214 V (simulated 1.228 V, slow, -40 C) | 1.4 V | cascode as its pair turns on |
| largest V_CE of the planned reference npn13G2 | 0.798 V (slow, -40 C) | 1.4 V | one V_BE, under a cascode whose base is planned at two V_BE above VSS |

The device area splits into C_T 2028 um2, the hv NMOS mirror 1792 um2, the npn13G2 units 539 um2 at the PCell's 6.7 um pitch, R_CAS and R_REF 515 um2 and the load strings 152 um2. The tile is planned at 100 x 100 um.

The headroom at slow, -40 C is thin. The tail current at the lowest emitter voltage is about 1.3 % below its value at 1 V there, which the linear lambda of the analysis does not fully follow, and it accounts for part of the -0.9 % of the analysis at that point.

## Frequency window

The frequency row asks for 8 to 12 MHz at every corner from -40 to 85 C, a span of 1.5. The terms that share it are listed below, each as the frequency over that at tt, 27 C and 2.5 V, from the analysis.

| term | analysis |
|---|---|
| rppd and cap_cmim wcs | 0.8335 |
| rppd and cap_cmim bcs | 1.2208 |
| hbt wcs | 0.9994 |
| hbt bcs | 1.0005 |
| supply 2.25 V | 0.9972 |
| supply 2.75 V | 1.0028 |
| temperature -40 C, tt | 0.9962 |
| temperature 85 C, tt | 0.9962 |
| rppd tc2 alone, -40 C | 0.9982 |
| rppd tc2 alone, 85 C | 0.9987 |

The corner values alone, with the frequency going as 1 / (R_REF C_T), give (286 / 234) (1.1 / 0.9) = 1.494, which is 99.6 % of the span and leaves 0.2 % at each end. In the analysis the passives take 1.4646 instead, because C_E, the switch delay (4.3 % of each half period) and the rppd heads and plate perimeter do not follow the corners. That leaves 1.2 % at each end.

The supply takes 0.28 % at each end (1.11 %/V in the analysis, 1.05 %/V simulated at tt, 27 C). The tail mirror of the core is a plain one, and the replica-biased mirror of the block is meant to take this term toward the 0.3 %/V of the plan. If the supply had to use the whole 1.2 %, it could take 4.8 %/V. With the curvature of 0.38 % left by the first-order temperature match, it can take 3.3 %/V. The tc2 of rppd costs 0.18 % at -40 C, and it is part of that curvature.

The analysis puts the whole corners at 8.024 to 11.877 MHz, a spread of 1.480 inside the span, with a best centre of 9.73 MHz for equal margins. The simulation of the same design gives 7.950 MHz at slow, -40 C and 12.089 MHz at fast, 85 C, a spread of 1.521, because of its 1.7 % temperature drift. No centre fits that spread. The record of this first design is therefore as follows.

| attempt | design | slow lowest (MHz) | fast highest (MHz) | source |
|---|---|---|---|---|
| 1 | c = 5.651 from the analysis, core bench with the ideal reference | 7.950 at -40 C | 12.089 at 85 C | core_points.csv, 2026-12-22 |
| 2 | whole block, V_BE/R cell with c = 5.645, replica-biased mirror, C_T of 22.355 um | 8.057 at 27 C | 11.953 at -40 C | signoff run of 2026-12-22 (doc/relaxation_clock.md) |
| 3 | the extracted one-row tile, C_T of 22.355 um | 7.282 at 85 C | 10.869 at -40 C | pinned CI run of commit a3abcea, 2026-12-24 |
| 4 | the same tile with C_T of 21.0 um | 8.106 at 85 C | 12.163 at -40 C | oscillation bench at three points, 2026-12-24 |
| 5 | the pair's and the cascodes' buses parted by side, C_T of 21.615 um | 8.064 at 85 C | 11.890 at -40 C | signoff run of commit febc057, 2026-12-24 |

In the whole block the typical frequency moves by only 0.19 % over temperature and the line sensitivity is 0.02 to 0.18 %/V, so the spread of the nine points is 1.484 and the row is met on the schematic. C_T was chosen from the block's simulated frequency at tt, 27 C (9.571 MHz at 22.515 um), scaled to 9.70 MHz.

### After extraction

The extracted tile (attempt 3) ran 9 % below the schematic, with a spread of 1.493 between slow, 85 C and fast, -40 C. Shrinking C_T to re-centre it made the spread grow. At 21.0 um (attempt 4) the tile ran 11.6 % faster at tt, 27 C, but its spread was 1.5005, so no size of C_T fits the row. Each period holds a part that does not scale with C_T. From the two sizes it is 18.6 ns at slow, 85 C, 13.2 ns at tt, 27 C and 8.8 ns at fast, -40 C, a ratio of 2.12 between the ends, where the part that scales with C_T varies by 1.43. The switch delay grows with the wiring on the switching nodes and goes as 1 / I_T or steeper, while the ramp goes as (k V_D - delta) / I_T, whose temperature terms cancel. So every femtofarad on those nodes widens the spread.

The extraction's per-net figures (`scripts/net_capacitance.py`) named the wiring. Inside `npn_pair` and `cascode_pair` the buses of the two sides ran side by side at the least space, and each such pair of buses coupled about 8 fF (C1 to C2 in both cells, B1 to B2, L1 to L2, C1 to L2 and C2 to E1). Two nodes of opposite sides swing opposite ways at a switch, so each coupling loads its nodes about twice. The oscillation bench on the extracted netlist of attempt 4 with some capacitors taken out gave the following at the three points.

| capacitors taken out | tt, 27 C (MHz) | slow, 85 C (MHz) | fast, -40 C (MHz) | spread |
|---|---|---|---|---|
| none | 9.801 | 8.106 | 12.163 | 1.5005 |
| those between the two sides (C1-C2, C1-L2, C2-L1, L1-L2, B1-B2, C2-E1, C1-E2), 50.8 fF | 10.340 | 8.627 | 12.712 | 1.4735 |
| every capacitor of C1, C2, L1, L2, T1 and T2, 84.4 fF | 10.478 | 8.716 | 12.919 | 1.4822 |
| every capacitor of B1 and B2, 44.8 fF | 9.944 | 8.280 | 12.280 | 1.4831 |

Attempt 5 mends the layout. `npn_pair` runs its buses above the row as C1, E1, E2 and C2 from the row outward, with a free track between each collector and its emitter, and a free track parts B1 from B2 below the row. `cascode_pair` runs L1, C1, C2 and L2, with a free track between C1 and C2 (`bus_order` of `aeglay.cells.NpnGroupSize`). The two cells grew by 1.92 and 0.64 um, which the smaller C_T row gave back. In the extraction C1 to C2 fell from 16.5 to 2.8 fF, B1 to B2 from 8.8 to 2.9 fF and L1 to L2 from 8.7 to 0.9 fF, and C2 to E1 went. The spread at 22.355 um fell to 1.4730 (9.109, 7.597 and 11.191 MHz at the three points), and at 21.0 um to 1.4764 (10.187, 8.490 and 12.534 MHz).

C_T was then chosen as on the schematic, from the extracted frequency at tt, 27 C. With each point's period taken as linear in the unit's area between the two sizes, 21.615 um puts slow, 85 C and fast, -40 C 0.84 % and 0.87 % inside the row, at 9.676 MHz at tt, 27 C. The signoff run gave the nine points below (MHz), 0.80 % above 8 MHz at slow, 85 C and 0.92 % below 12 MHz at fast, -40 C, a spread of 1.4746.

| corner | -40 C | 27 C | 85 C |
|---|---|---|---|
| tt | 9.725 | 9.671 | 9.649 |
| slow | 8.109 | 8.073 | 8.064 |
| fast | 11.890 | 11.810 | 11.766 |

The crossing study (doc/crossings.md) found the block's extremes at the mixed hv MOS corners, 8.049 MHz with fs and slow passives at 2.25 V, 27 C, and 11.960 MHz with sf and fast passives at 2.75 V, -40 C. That is a spread of 1.486, 0.007 MHz above and 0.006 MHz below the locked corners. On the re-centred extracted tile the same study found only sf with fast passives at 2.75 V, -40 C beyond the locked corners, at 11.895 MHz, 0.87 % inside the row, and nothing below 8.064 MHz (doc/crossings.md, Results on the extracted tile).

## The whole block

`block()` evaluates the core inside the whole block. Its reference is the V_BE/R cell of the block, read as the law with c = 0 and the npn13G2 at 1/256 of the density of one unit at I_REF, and its mirror reference sits at the replica level VDD - V_F - V_BE instead of at its own gate voltage. `block_hand_ratio()` gives the simulated frequency over this figure, and the oscillation bench prints it as hand_ratio for the project row hand_formula (0.9 to 1.1).

On the extracted tile the analysis takes the wiring of the ten switching nets from the run's netlist. `aeglay.wiring.core_wiring()` gives, for each of E1, E2, B1, B2, C1, C2, L1, L2, T1 and T2, its capacitance to ground (VSS, node 0 and Magic's untied substrate), to the same net of the other side, and the sum of every capacitor on it. Net names are compared without case, because Magic writes some nets in lower case. With these figures three terms of the half period change.

| term | schematic | extracted tile |
|---|---|---|
| C_T | the cap_cmim units | the units plus the mean coupling of E1 to E2 |
| C_E | 20 fF plus the VSS plane by hand (84.5 fF) | 20 fF plus the mean of E1 and E2 to ground, which holds the plane |
| t_s | 2.228 ns | 2.228 ns + C_sw V_W / I_T |

C_sw is the wiring of B, C, L and T of both sides. Every capacitor on these nets counts, and a coupling to the same net of the other side counts once more, because the two nets swing opposite ways. In each switch the tail current has to move the charge C_sw V_W on these nodes, so the added delay goes as 1 / I_T and not as the ramp over I_T. V_W is fitted once at tt, 27 C (Frequency, above). Without per-net figures, as on the schematic, `block()` gives exactly the figures it gave before the wiring was read, and tests/test_analysis.py holds them.

`python3 -m aeglay.measure oscillation --hand` reads the run's netlist, cells.spice in `$SIGNOFF_DIR` unless --netlist names another, and prints which kind it used. A netlist without any capacitor is taken as the schematic. A missing or unreadable netlist, a capacitor that cannot be read, or an extraction without one of the ten nets fails the measurement, so no ratio is printed without its wiring.

### Against the extracted tile

The table compares the two analyses with the oscillation bench on the extracted filled tile of commit 0660b10 (`signoff sim signoff/relaxation_clock.toml oscillation --corner NAME --at temp=-40,27,85 --samples 0`, 2026-12-24). The plane-only column is the analysis of 0660b10. The extraction holds 95.3 and 98.5 fF from E1 and E2 to ground, 38.7 fF between them and C_sw = 153.1 fF.

| corner | temp (C) | f simulated (MHz) | f analysis with wiring (MHz) | hand_ratio, plane only | hand_ratio, wiring | t_s (ns) |
|---|---|---|---|---|---|---|
| tt | -40 | 9.725 | 9.748 | 0.949 | 0.998 | 3.99 |
| tt | 27 | 9.671 | 9.671 | 0.944 | 1.000 | 4.38 |
| tt | 85 | 9.649 | 9.490 | 0.950 | 1.017 | 4.95 |
| slow | -40 | 8.109 | 8.172 | 0.948 | 0.992 | 4.15 |
| slow | 27 | 8.073 | 8.115 | 0.944 | 0.995 | 4.57 |
| slow | 85 | 8.064 | 7.972 | 0.951 | 1.012 | 5.17 |
| fast | -40 | 11.890 | 11.818 | 0.953 | 1.006 | 3.82 |
| fast | 27 | 11.812 | 11.714 | 0.947 | 1.008 | 4.18 |
| fast | 85 | 11.766 | 11.480 | 0.951 | 1.025 | 4.70 |

The tt, 27 C point is the fit, so only the other eight test the form. They lie between 0.992 and 1.025, where the plane alone left every point between 0.944 and 0.953. `make test` holds the nine ratios within 5 % against tests/cases/block_points.csv.

The form was checked on the same extraction by taking capacitors out of the run's netlist and running its deck again with ngspice (scratch runs, not kept in the project). Without every capacitor of B, C, L and T, the half period shortened by 2.27 ns at tt, 27 C, 3.07 ns at slow, 85 C and 1.72 ns at fast, -40 C, against 2.15, 2.95 and 1.59 ns from C_sw V_W / I_T. At tt, 27 C the couplings between the same nets of the two sides took 0.057 ns per fF, the capacitors to ground 0.019 ns per fF and the other couplings 0.016 ns per fF, so the other side's coupling weighs about three times a capacitor to ground, where the form counts four times.

The ratio still rises by about 2 % from -40 to 85 C at every corner, and the analysis with wiring falls by 2.7 % from -40 to 85 C at tt, where the simulation falls by 0.8 %. Two causes are known. On the schematic of the same commit the printed ratio, which holds the plane by hand, rises by 0.7 to 1.0 % from 27 to 85 C as well (1.010 to 1.018 at tt, `signoff sim` with --schematic, 2026-12-24). And the emitters' wiring to ground moves the simulated period less than C_E does in the formula. Taking the capacitors of E1 and E2 to ground and to each other out shortened the half period by 0.99, 0.71 and 1.05 ns at tt 27, slow 85 and fast -40 C, where the analysis moves by 1.42, 1.57 and 1.28 ns. This was not taken apart further.

## Running the analysis

You print every table of this page with

```
make core                                   # the nine simulated points into build/runs/core
build/venv/bin/python -m aeglay.analysis.relaxation
```

`make fixtures` runs every deck whose table lies in tests/cases again. Each run of ngspice on this core reports that the rppd body-to-substrate voltage is above the model's vmax for the resistors near VDD. The kit's rppd card sets no vmax, and the warning was left as it is.
