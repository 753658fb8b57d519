# Extraction with klayout-pex

signoff extracts the filled `relaxation_clock` tile with Magic and simulates every bench on that netlist. That extraction is the sign-off. The project extracts the same filled tile a second time with klayout-pex 0.6.12 (its 2.5D engine, technology ihp_sg13g2) and runs the oscillation bench on the result. klayout-pex sees the fill, which Magic's extraction leaves out of its metal planes, and it is held to hand figures on plate, line and resistor test structures. A fault in either extraction then shows as a difference between the two, or between klayout-pex and the hand figures.

## Running it

| command | what it does |
|---|---|
| `make kpex-venv` | makes `build/kpex-venv` on Python 3.12 with the versions pinned in `requirements-kpex.txt` |
| `make check-kpex` | extracts the filled tile into `build/kpex/relaxation_clock` and runs the oscillation bench on it at tt, 27 C, failing outside the frequency row (8 to 12 MHz). CI runs it. |
| `make kpex-compare` | after a `signoff run`, extracts the test structures, runs the bench at tt, slow and fast, 27 C, and prints the tables of this guide |
| `build/venv/bin/python -m aeglay.extract.structures --out DIR` | the test structures alone |

klayout-pex installs on Python 3.12 only (not on 3.11 or 3.13). The Makefile takes the first of `/usr/bin/python3.12`, `/usr/local/bin/python3.12` and `/root/.pyenv/versions/3.12*/bin/python3.12`, and you can name another with `KPEX_PYTHON=`. It stops with a message when none is found or the one named is not 3.12. klayout-pex runs the `klayout` on PATH for its connectivity step.

## The driver

`aeglay.extract.klayout_pex` runs `kpex extract --pdk ihp_sg13g2 --2.5D --mode CC --blackbox True --threads 1` on the GDS, with a TMPDIR of its own, and fails when the GDS or klayout-pex is missing, when klayout-pex exits with an error, or when it leaves no netlist. It then writes `relaxation_clock.spice` for the benches.

| step | what is done, and why |
|---|---|
| MIM capacitors | `--blackbox True` keeps the seven cap_cmim as kit devices, so C_T and CY follow the cap corners. Without it klayout-pex gave C_T as a plain 2,841 fF capacitor between E1 and E2. |
| net names | Labels name the nets. A label inside a placed cell ($13.RA1_N1) keeps its own name (RA1_N1), an unlabelled net ($I1874) becomes kpex_I1874, and the substrate is VSS, to which its ties hold it. |
| ports | klayout-pex's subcircuit is wrapped in `.subckt relaxation_clock VDD VSS EN CLK`. Every net of it keeps its name inside the wrapper, so the bench reaches xdut.E1, xdut.NG and the rest. The driver fails when a port, or a net that the bench's `.ic` sets, is missing. |
| floating nets | The 3,328 nets that only capacitors touch, nearly all of them fill, are eliminated exactly (`aeglay.extract.reduce`, the Schur complement of the capacitance matrix). The 43,305 capacitors become 821. A transient at tt on the netlist with the fill left in had not finished after 12 min 49 s of CPU time and was stopped. The reduced netlist takes 25 s. |

The connectivity step of klayout-pex runs LVS with its own deck against a dummy schematic and prints "Netlists don't match". Only the extracted layout netlist is used, and signoff's LVS is the check of the tile's connectivity. The devices carry the parameters drawn in the layout. R_CAS, for one, comes out as four segments of 38.71 um with three bends (the kit's model gives 157.0 um of effective length, against 155 um in the schematic).

klayout-pex gives no resistance on the tile. With `--mode RC` it stops, because its technology has no layer for EmWind (33/0) of the npn13G2 devices. The tile's netlist therefore holds capacitance only, as signoff's extraction with parasitics "c" does. klayout-pex's resistance is checked on the resistor structures below.

## Test structures

`aeglay.extract.structures` draws two small layouts with klayout.db and extracts them with the same driver. The capacitance layout holds Metal1 plates over substrate, Metal2 lines 1 um wide over Metal1 plates 5 um wider on every side, and one Metal1 line under a Metal2 plate (the swapped plate). The resistance layout holds a Metal1 and a Metal2 line of 100 x 1 um with a 1 um pin at each end, extracted with `--mode RC`. The structures stand 40 um apart, beyond the 8 um side halo of the kit's rules.

The hand figures come from the nominal entries of the kit's Magic extraction rules (`libs.tech/magic/ihp-sg13g2-extract.tech`), which the module reads from the kit. tests/test_extract.py writes each hand figure out with its numbers.

| entry | value |
|---|---|
| Metal1 to substrate, area (areacap) | 35.015 aF/um2 |
| Metal1 to substrate, fringe (perimeter) | 39.585 aF/um |
| Metal2 over Metal1, area (overlap) | 67.225 aF/um2 |
| Metal2 edge onto Metal1 (sideoverlap) | 49.543 aF/um |
| Metal1 edge onto Metal2 (sideoverlap) | 31.073 aF/um |
| sheet resistance of Metal1 and Metal2 | 110 and 88 mohm/sq |

Each figure must lie within 10 % of its hand figure, which catches a factor of 2 and a swapped plate. The table comes from `make kpex-compare` on commit 3bd5a7d (2026-12-24).

| structure | hand figure | klayout-pex | ratio |
|---|---|---|---|
| Metal1 plate 5 x 5 um | 1.667 fF | 1.667 fF | 1.000 |
| Metal1 plate 20 x 20 um | 17.173 fF | 17.173 fF | 1.000 |
| Metal1 plate 50 x 50 um | 95.455 fF | 95.455 fF | 1.000 |
| Metal2 line 20 um over Metal1 | 3.425 fF | 3.348 fF | 0.977 |
| Metal2 line 50 um over Metal1 | 8.415 fF | 8.227 fF | 0.978 |
| Metal2 line 100 um over Metal1 | 16.730 fF | 16.358 fF | 0.978 |
| Metal1 line 100 um under Metal2 | 12.999 fF | 12.766 fF | 0.982 |
| Metal1 line 100 x 1 um | 10.890 ohm | 10.890 ohm | 1.000 |
| Metal2 line 100 x 1 um | 8.712 ohm | 8.712 ohm | 1.000 |

The plates agree to the last digit, so klayout-pex's technology carries the same nominal coefficients as the kit's Magic rules. The structures therefore check how klayout-pex applies them to the geometry and how this project reads them, not where the coefficients come from. The lines come out 2.2 % under the hand figure at every length, which was not traced further. The swapped plate is caught both ways: the Metal1 line under Metal2 gives 0.763 of the Metal2 line's hand figure, and the Metal2 line gives 1.258 of the swapped hand figure. Resistance is counted from pin centre to pin centre, 99 squares.

## On the tile

The figures below come from `make kpex-compare` on commit 3bd5a7d, beside the `signoff run` of `.ci/run` on a clean clone of commit 7fa6582 in the same tree (2026-12-24). The two commits draw the same layouts. The total of a net sums every capacitor on it. klayout-pex's column "as extracted" counts the capacitors to the floating fill at their own value, and "fill reduced" gives what the bench sees once the fill is eliminated.

| net | Magic | klayout-pex, as extracted | klayout-pex, fill reduced | difference |
|---|---|---|---|---|
| E1 | 144.8 fF | 136.5 fF | 136.3 fF | -5.9 % |
| E2 | 146.0 fF | 136.4 fF | 136.1 fF | -6.8 % |
| B1 | 19.1 fF | 16.8 fF | 16.7 fF | -12.2 % |
| B2 | 24.1 fF | 21.3 fF | 21.2 fF | -11.7 % |

| corner, 27 C | Magic | klayout-pex | difference |
|---|---|---|---|
| tt | 9.671 MHz | 9.743 MHz | +0.75 % |
| slow | 8.073 MHz | 8.129 MHz | +0.69 % |
| fast | 11.810 MHz | 11.905 MHz | +0.81 % |

The frequencies differ by less than 1 %. Most of the difference in E1 and E2 lies in their coupling to each other, 24.4 fF in klayout-pex against 38.7 fF in Magic, which adds straight to C_T. To VSS klayout-pex gives E1 and E2 5.3 and 3.8 fF more than Magic. B1 and B2 are 2.3 and 2.8 fF lighter. The hand formula with each extraction's wiring from the same two netlists (`aeglay.analysis.relaxation.block` at tt, 27 C) gives 9.671 MHz on Magic's and 9.795 MHz on klayout-pex's, +1.3 %, of which C_T with the coupling (2.856 against 2.841 pF) makes +0.5 % and the lighter switching nets the rest. The simulation moves the same way, by +0.75 %. Which extraction is nearer the silicon was not studied.

At the ends of the frequency row, klayout-pex's netlist runs at 11.985 MHz (fast, -40 C) and 8.133 MHz (slow, 85 C) in the same run. Both are inside 8 to 12 MHz, with margins of 0.12 % and 1.7 % against 0.92 % and 0.80 % on signoff's extraction, so the centring of C_T on Magic's netlist leaves little room at the high end in this second view.

### Fill

`make kpex-compare` also extracts the drawn tile, before fill, with the same driver, and runs the bench on it at tt, 27 C. The table gives klayout-pex's figures with the fill reduced, as the bench sees them (the same run).

| klayout-pex | drawn tile | filled tile | change |
|---|---|---|---|
| E1 | 135.971 fF | 136.261 fF | +0.289 fF |
| E2 | 135.348 fF | 136.146 fF | +0.798 fF |
| B1 | 15.998 fF | 16.744 fF | +0.746 fF |
| B2 | 20.561 fF | 21.231 fF | +0.670 fF |
| frequency at tt, 27 C | 9.755 MHz | 9.743 MHz | -0.013 MHz |

The fill that stands 2 um or more from the timing nets (doc/relaxation_clock.md, Fill) adds less than 1 fF to each of them and lowers the frequency by 0.13 %. Magic's extraction instead takes about 11 fF off E1 and E2 once the fill is in, because it counts the fill as a shield without capacitance (doc/relaxation_clock.md, Fill). signoff's figures therefore carry that error, about 0.4 % of C_T, towards a higher frequency. This stays open in signoff/pending as `aeglay:tile:fill_coupling`, a limit of signoff's extraction, with `make check-kpex` in CI as the check that sees the fill.

## In CI

`.ci/run` makes `build/kpex-venv` next to the project's own environment and runs `make check-kpex` after the tests. The tests run the structures through klayout-pex (tests/test_extract.py), so `make test` needs `build/kpex-venv` too. In the CI run of commit 2f45d49 pinned to two cores, `make check-kpex` took 5 min 16 s and 318 CPU s on one core, of which the transient at tt takes 24 s. It printed 9.7429 MHz (doc/benches.md, Where the time goes). The structures take about 12 s of the tests.
