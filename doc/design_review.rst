Design review table
===================

This table holds the findings against the relaxation clock plan, with the fix that was taken and the test or run that covers each. A finding whose check belongs to a part that is not built yet names that part and the open row that stands for it in signoff/pending. Later changes to the architecture add rows here.

First review of the plan
------------------------

These nine findings are those of the plan's first review (Design review of the relaxation clock plan, first table). The hand analysis and the core bench give the first checks of findings 1, 4, 7 and 9, and the benches of the whole schematic those of findings 2, 3, 5 and 6.

.. list-table::
   :header-rows: 1
   :widths: 4 24 7 28 24

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - The frequency formula I_T / (4 C_T k V_D) omits the turn-on step, so it reads 20 to 45 % low, and delta drifts with temperature.
     - high
     - ``aeglay.analysis.relaxation`` carries delta = V_T ln m with m = 2 I_T / I_on and I_on = epsilon V_T / R_A, the emitter capacitance C_E and a switch delay t_s. The reference law (V_BE - c V_T) / R_REF, with c = 5.651, makes the typical frequency equal at -40 and 85 C (doc/analysis.md).
     - ``test_core_frequency_within_5_percent`` against the nine simulated points of tests/cases/core_points.csv (every point within 2.3 %), and ``test_turn_on_step_by_hand``. The sketch's own runs (10.8 and 15.4 MHz) were not repeated, because its ideal resistors and 20 fF node capacitors are not part of the block. The nine points of the core bench stand in for them.
   * - 2
     - With C_T cut, the timing_cap_open frequency fault voids the run (a floating plate or no CLK edge), and inner probes are unreachable under a layout fault.
     - high
     - freq_mhz reads 0 MHz for a complete waveform with fewer than two rising crossings, rshunt goes in [spice] options, probed nets are labelled in the top cell, and V_CE has its own bench (doc/benches.md).
     - ``test_stopped_clock_reads_zero`` (aeglay/measure.py reads 0 MHz for a complete waveform of a stopped clock, and fails a missing, cut or garbled one). With the tile, tests/faults/timing_cap_open.patch cuts C_T's E2 plates off the E2 route. LVS caught it (37 nets against 36) in the pinned CI run of 2026-12-23, and under it the oscillation bench read 0 MHz at all nine points, with ``rshunt=1e12`` in [spice] options giving the floating plate an operating point (+0.001 % on the typical frequency). ``test_every_probed_net_is_labelled`` holds the tile to a label of each of the 19 nets that the decks probe. The frequency entry stands as ``relaxation_clock:faults:timing_cap_open_frequency`` while the frequency row misses without it (doc/relaxation_clock.md, Planted faults).
   * - 3
     - Duty from both edge orders cannot see a swapped edge, because high and low time add up to the period.
     - high
     - The sign is anchored at a known asymmetry. Synthetic 30 % and 70 % waveforms, and a deck with tails of 27.5 and 25 uA that must read +2.4 +- 0.3 pp, with a deliberate-bug patch that swaps the edge labels.
     - ``test_duty_in_both_edge_orders`` (30 % and 70 % read -20 and +20 pp, opening high or low). The project row duty_anchor on tests/cases/anchor.sp read +2.46 pp in the signoff run of 2026-12-22, and the planted fault duty_edges_swapped, which swaps the edges in a copy of aeglay/measure.py, must fail it in every signoff run (``test_swapped_edge_labels_fail_the_anchor`` checks the same patch on a 30 % waveform). For the core alone, ``test_duty_of_unequal_tails_matches_simulation`` reads +2.388 pp.
   * - 4
     - Line sensitivity widens the frequency window at both ends, because the slow corner runs at 2.25 V and the fast at 2.75 V. The window needs 0.4 %/V or less in the plan's arithmetic.
     - high
     - Replica-biased tail mirror with a target of 0.3 %/V, no cascoded tail, and the frequency row's analysis recorded from the first schematic runs.
     - ``test_line_sensitivity_matches_simulation``: the core's plain mirror gives 1.11 %/V in the analysis and 1.05 %/V in simulation at tt, 27 C (tests/cases/core_line.csv). The frequency window record in doc/analysis.md. The whole block has the replica-biased mirror, and its line bench gave +0.02 to +0.18 %/V at the nine points in the signoff run of 2026-12-22. On the extracted tile it gave -0.04 to +0.13 %/V in the signoff run of 2026-12-23, and the row is met.
   * - 5
     - Wiring capacitors in the decks are counted twice after extraction, and would fail LVS in the schematic.
     - medium
     - No capacitors in decks or schematic, a maximum step of 0.1 ns, and a cshunt only as a measured fallback.
     - ``test_deck_follows_the_bench_rules`` holds every signoff deck to no capacitor but the 100 fF on CLK and a 0.1 ns maximum step, and benches/core_oscillation.sp follows the same rules. No transient stopped on "timestep too small" and no cshunt was needed. The operating point with EN high failed at some corners, so every block bench now starts with EN low (doc/benches.md). On the extracted tile too no transient stopped and no cshunt was needed. The comparison with a second extraction comes with klayout-pex, open row ``aeglay:build:extraction``.
   * - 6
     - The reference npn13G2 and the start-up transients can exceed the 1.4 V V_CE limit, and a window of the last periods sees neither.
     - medium
     - The reference npn13G2 is cascoded, VCAS comes up before the tails, and V_CE is measured from EN low through enable, disable and re-enable on every npn13G2.
     - The stress bench runs from EN low through enable, a disable and a re-enable at every corner and temperature, and ``test_stress_bench_covers_every_npn`` holds it to every npn13G2 of the block, the V_BE/R device and its bias diodes included. It peaked at 1.243 V (slow, -40 C) in the signoff run of 2026-12-22. A first version with an npn13G2 cascode on the reference saw 2.53 V during start-up, so the cascode became an hv NMOS. VCAS is held at VDD while EN is low. On the extracted tile it peaked at 1.235 V (slow, -40 C) in the signoff run of 2026-12-23, and the row is met.
   * - 7
     - A hand_ratio bound of 0.8 to 1.25 cannot catch swapped slow and fast passives, which move the hand value by 1.494.
     - medium
     - The bound is 0.9 to 1.1 (``HAND_RATIO_BOUNDS``).
     - ``test_slow_run_against_fast_passives_fails_the_bound`` (0.67), ``test_factor_of_two_fails_the_bound``, ``test_ratio_just_past_each_bound_fails`` and ``test_worst_ratio_either_order``. The project row hand_formula ran at every corner and temperature in the signoff run of 2026-12-22 (0.992 to 1.010).
   * - 8
     - The CI budget does not survive 2 cores once the benches and faults run.
     - medium
     - Budget in CPU minutes (100 in all, 70 for signoff), pre-charged C_T, and the cost of each bench recorded.
     - One core run of 2.2 us costs about 7 CPU seconds on one thread (``make core``, 9 runs in 34 s of wall time on 2 jobs). The core runs are not part of CI, which reads their committed tables. The signoff benches cost 18 to 53 CPU seconds a run (doc/relaxation_clock.md, Benches). The oscillation benches start with the bias pre-charged, which took a run from 31 to 18 s.
   * - 9
     - The duty budget has a wrong V_BE term, no skew term and a thin margin for the tail_widened fault.
     - low
     - Duty is I_T1 / (I_T1 + I_T2) plus the skew over the period, skew is budgeted at 0.5 ns, and tail_widened is raised to 18 %.
     - ``duty_error()`` in the analysis and ``test_duty_terms_by_hand`` (+0.238 pp for 1 % of tail mismatch, +0.97 pp for 1 ns of skew). In the signoff run of 2026-12-23 the 30 samples gave -0.64 to +0.88 pp on the schematic, and tail_widened at 18 % was caught at +3.52 to +5.12 pp. A schematic run at tt, 27 C moved by +4.20 pp under the patch, against +4.13 pp by hand.

Second review of the plan
-------------------------

These two findings are those of the plan's second review (Design review of the relaxation clock plan, Second review). Both are covered by the benches of the whole schematic and the measurement tests, and the datasheet states the load.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 30 20

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 10
     - A crossing count over a 2 us window resolves 2.5 % per count. At 9.55 MHz (2.25 V) and 9.95 MHz (2.75 V) both runs can count 39, so the line row reads 0 %/V for a true 8.2 %/V, and 12.2 MHz can read 12.0 MHz.
     - high
     - Frequency is the number of whole periods over the time between the first and last interpolated rising crossings. The count is printed as a check only (doc/benches.md).
     - ``test_frequency_from_interpolated_crossings`` reads 9.55 and 9.95 MHz over 2 us within 0.01 %, and ``test_line_sensitivity_by_hand`` reads the same pair at 2.25 and 2.75 V as 8.205 %/V, as by hand. The oscillation, line and drift benches take every frequency this way (aeglay/measure.py). In the signoff run of 2026-12-23 on the schematic they gave 8.055 to 11.953 MHz, +0.02 to +0.18 %/V and a drift of 0.19 to 0.30 %. On the extracted tile they gave 7.239 to 10.807 MHz, -0.04 to +0.13 %/V and a drift of 1.21 to 1.66 % (signoff run of 2026-12-23). The frequency row misses at slow and stands in ``relaxation_clock:spec:frequency``.
   * - 11
     - Every bench runs CLK unloaded, though the block is budgeted to drive 100 fF. With 50 uA up and 150 uA down at the slow corner, 100 fF adds 1.5 ns of edge skew, 1.2 pp of duty error at 8 MHz, and the supply figure omits the load current.
     - medium
     - Every deck loads CLK with 100 fF to VSS outside the DUT, and the datasheet states the load (doc/benches.md).
     - ``test_deck_follows_the_bench_rules`` holds every signoff deck, the jitter deck among them, to ``cload CLK 0 100f`` as its only capacitor. Every bench of the signoff run of 2026-12-23 ran with that load. The duty at the corners stayed within +0.43 pp and the supply figure of 112.1 uA at tt includes the load current. The datasheet (doc/datasheet.md, Operating conditions) states the 100 fF, read from the decks that signoff's benches name, and its generator fails where the decks carry unequal loads or none (``test_bad_loads_fail`` in tests/test_datasheet.py).

Third review of the plan
------------------------

These five findings are those of the plan's third review (Design review of the relaxation clock plan, Third review), which read the plan as amended for the as-built schematic and the layout stage. Each names the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 24 7 28 24

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 12
     - The tile gets no fill. The kit's fill macros fill only inside the holes of an EdgeSeal ring (39/0), and filler.py finds them through $PDK, which is sky130A here, so nothing is drawn. Unfilled, a 17,000 um2 tile has no TopMetal2, about 12 % TopMetal1 and 14 % Metal5 against minima of 25 %, 25 % and 35 %. Magic's technology leaves fill out of its metal planes, so signoff's extraction would not see the fill's coupling.
     - high
     - The layout build runs the kit's macros with PDK=ihp-sg13g2 on a scratch copy with a temporary EdgeSeal frame and keeps only the fill shapes, or uses the kit's Magic fill generator. Fill is kept out only next to the C_T plates and the npn13G2 devices, and at least 2 um from E1, E2, B1, B2, T1, T2, L1, L2, C1 and C2. VDD and VSS meshes on Metal4 and TopMetal2 make up the rest, and klayout-pex measures what the fill couples to the timing nets.
     - Built (doc/relaxation_clock.md, Fill). The layout build runs the kit's three macros on a scratch copy with a temporary EdgeSeal frame and the keep-outs as nofill, and a second pass of rectangles by the kit's filler rules brings Metal1, Metal2, Metal3 and TopMetal2 to their minima, so no mesh is drawn beyond the VSS plane under C_T. The tile's drc with density = true passes in ``signoff run``. Two points of the finding did not hold when checked: Magic's technology reads the nofill purposes as obstructions that hide the npn devices from extraction, so nofill stands only in the scratch copy, and it takes fill as a conductor, which takes 12 fF off E1 and E2 (open row ``aeglay:tile:fill_coupling``). klayout-pex, which sees the fill, gives E1 and E2 0.3 and 0.8 fF more with it than without (doc/extraction.md, Fill).
   * - 13
     - Groups of single units can never pass the centroid check. Q3, Q4, D1 and D2 are one unit each, so Q3 and Q4 sit at least 6.70 um (1,340 grid steps) apart, and the NMOS mirror holds single units too (follower sources, VCAS source, replica, MNJ, MNG). A check that ran on every group would fail a correct layout.
     - medium
     - A record names as matched only Q1/Q2, Q5/Q6, MT1/MT2 about MR, MP0/MPO, the two C_T orientations and the two load strings. Single units sit as neighbours inside the row-end dummies. Q3/Q4 and D1/D2 are mirror images and are checked as such.
     - The records of the mirror and npn13G2 cells name only those groups (doc/primitives.md), and a record that names a single unit in a common-centroid group is refused (``test_single_unit_in_a_common_centroid_group_is_refused``). In tests/test_primitives.py every generated cell passes (``test_generated_cell_passes``), a unit of MT1 or of MT2 one grid step off fails (``test_tail_unit_one_grid_step_off_fails``), MR off the centroid fails, and Q3 or D2 one grid step off its mirror position fails (``test_follower_clamp_off_its_mirror_position_fails``). ``make check-matching`` runs the check on all seven cells in CI.
   * - 14
     - The C_T array has no dummies in the area budget, but the dummy check needs them. Full-size cap_cmim dummies at the row ends add 2,220 um2 and take the tile to about 19,200 um2, 4 % from the row. A dummy ring adds 6,661 um2 and passes 20,000 um2 before routing. A plate without the MIM layer is no cap_cmim dummy.
     - medium
     - Narrow shorted cap_cmim dummies (3 x 22.355 um, about 400 um2 for four) at both ends of each row, in the area table. Whether signoff's LVS drops a shorted cap_cmim is tried on the array primitive first.
     - The ``timing_cap`` cell (doc/primitives.md) has a narrow cap_cmim dummy of 3 x 22.355 um, both plates on VSS, at both ends of each row. signoff's LVS dropped the four shorted dummies and matched the four units of C_T. ``test_dummy_deleted_fails`` and ``test_both_dummies_deleted_in_either_order`` delete a C_T dummy at either end, and both, and must fail the matching check. The cell takes 3,255 um2, against the 2,220 um2 of four full-size units' boxes and the 400 um2 of narrow dummies in the plan's table, because the gaps between the units hold the joins of their plates.
   * - 15
     - The CI budget breaks the plan's own share for signoff. Pinned to 2 cores, the schematic stage used 63.2 CPU minutes in 36.7 minutes. The tile's 15 to 25 CPU minutes take signoff to 77 to 87 against its 70, and that estimate left out the rebuild and refill of the tile in every layout fault's copy and the primitive cells' own checks.
     - low
     - The budget is counted in wall minutes of a CI run pinned to 2 cores, with a ceiling of 50 minutes that counts the fault rebuilds. The jitter bench gets the pre-charged start of the oscillation bench before the tile lands.
     - The jitter bench now starts as the oscillation bench does and counts from 1.5 us (doc/benches.md, Jitter), but that saved under 1 % of its cost. Run side by side at slow on 2026-12-23, the transient took 425.9 s from rest and 422.4 s pre-charged, because the 200 periods and not the start make it. The jitter bench still takes about 17 CPU minutes of every signoff run, so the tile's checks must find their room elsewhere. The whole CI pinned to 2 cores took 36 min 32 s and 62.2 CPU minutes on 2026-12-23 with the pre-charged bench, against 36 min 42 s and 63.2 CPU minutes before (doc/relaxation_clock.md, Benches). Each issue records one such run there. With the tile, its checks, the rebuild of the tile in six fault copies and every bench on the extracted netlist, the pinned run took 52 min 15 s on commit a88cdba, and 43 min 53 s and 78.8 CPU minutes on commit 61faa13 after the start-up bench was cut to 3 us and the layout build and tests were shortened. With the fill, its density rules and the refill in the fault copies it took 46 min 38 s and 84.4 CPU minutes on commit 066abbe. With the one-row tile it took 53 min 8 s and 95.3 CPU minutes on commit c6e463f, over the ceiling of 50 minutes, which stands in signoff/pending as ``aeglay:ci:pinned_time``.
   * - 16
     - The ADC divider was sized for 10 MHz. 9.70 MHz / 6667 is 1,454.9 Hz, 3 % below the 1.5 kHz ECG rate at the typical corner.
     - low
     - The datasheet derives the ratio from the signed-off typical frequency (6467 at 9.70 MHz, 1,499.9 Hz).
     - ``test_division_ratio`` in tests/test_datasheet.py gives 6467 for 9.70 MHz and 6667 for 10.00 MHz, with the rates each gives. doc/datasheet.md (ADC clock) derives the ratio from the typical frequency of its signoff run.

Fourth review of the plan
-------------------------

These three findings are those of the plan's fourth review (Design review of the relaxation clock plan, Fourth review), which read the plan as amended to stack C_T over the hv NMOS mirror.

.. list-table::
   :header-rows: 1
   :widths: 4 24 7 28 24

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 17
     - The 2 x 2 C_T cannot lie over the tail mirror, whose tails cannot fold. Five units in two rows or two columns leave an odd offset sum, so the mirror stays one row 178.38 um long, the array covers only part of it, and a flat placement reaches 19,800 to 20,300 um2.
     - high
     - C_T is drawn as one ABBA row over the one-row mirror, and the cells' ring and bus overheads are compacted.
     - C_T is one ABBA row of its four units with 7.7 um dummies over the tail mirror's one row of eleven matched units, and the mirror's single units stand in ``tail_sources`` with CY over them (doc/relaxation_clock.md, Layout). The tile builder refuses C_T where its MIM does not span every unit of the mirror (``test_units_beyond_the_cover_are_refused``). The matching check passes on the one-row C_T and on the mirror under it, fails with either dummy of C_T deleted, with C_T in the order E1, E1, E2, E2, and with one MT1 unit under C_T moved by one grid step on the tile (tests/test_passives.py, tests/test_tile.py). The cells now come to 14,507 um2 against 17,069 um2 first drawn (doc/primitives.md), and the tile measures 16,881 um2 in signoff on commit 55daad2, under the plan's 17,000 um2.
   * - 18
     - Shared guard-ring sides break the ring check both ways: two frames with a common side merge into one polygon with two holes, and one frame around both groups passes.
     - medium
     - Rings stay separate, 0.21 um apart or more.
     - Every cell of the tile keeps its own ring, at least 0.9 um from its neighbour's (``bias_mirror`` and ``reference_resistor``). The matching check on the tile finds each group's own ring (``test_tile_matching_passes``), and ring_deleted is caught on the tile as on the cells.
   * - 19
     - The VSS plane's effect on the frequency is overstated: 84 fF per emitter net lowers the frequency by 1.4 %, not 2.5 %.
     - low
     - The plan states 84 fF and 1.4 %, and the hand analysis takes the plane into C_E.
     - By hand from Magic's extraction rules, the bottom plates over the plane give 84.6 fF for E1 and 84.4 fF for E2 (commit 55daad2). The plane adds 79.9 and 80.2 fF to VSS in signoff's extraction against 71.2 and 71.1 fF by hand (the plane less the substrate it replaces), and ``test_plane_hand_figure_matches_extraction`` holds them within 30 %, failing the figures doubled and halved (tests/test_plane.py, doc/relaxation_clock.md, VSS plane). The analysis takes the plane into C_E of the block (``PLANE_CAPACITANCE``) and shifts by -1.32 % at tt, 27 C, while the extracted netlists with and without the plane read 8.781 and 8.829 MHz, -0.55 % (commit f100fef).
