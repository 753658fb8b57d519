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
     - ``test_stopped_clock_reads_zero`` (aeglay/measure.py reads 0 MHz for a complete waveform of a stopped clock, and fails a missing, cut or garbled one). The cut of C_T, rshunt and the labels come with the tile. Open rows ``relaxation_clock:faults:timing_cap_open``, ``relaxation_clock:faults:timing_cap_open_frequency`` and ``aeglay:build:tile``.
   * - 3
     - Duty from both edge orders cannot see a swapped edge, because high and low time add up to the period.
     - high
     - The sign is anchored at a known asymmetry. Synthetic 30 % and 70 % waveforms, and a deck with tails of 27.5 and 25 uA that must read +2.4 +- 0.3 pp, with a deliberate-bug patch that swaps the edge labels.
     - ``test_duty_in_both_edge_orders`` (30 % and 70 % read -20 and +20 pp, opening high or low). The project row duty_anchor on tests/cases/anchor.sp read +2.46 pp in the signoff run of 2026-12-22, and the planted fault duty_edges_swapped, which swaps the edges in a copy of aeglay/measure.py, must fail it in every signoff run (``test_swapped_edge_labels_fail_the_anchor`` checks the same patch on a 30 % waveform). For the core alone, ``test_duty_of_unequal_tails_matches_simulation`` reads +2.388 pp.
   * - 4
     - Line sensitivity widens the frequency window at both ends, because the slow corner runs at 2.25 V and the fast at 2.75 V. The window needs 0.4 %/V or less in the plan's arithmetic.
     - high
     - Replica-biased tail mirror with a target of 0.3 %/V, no cascoded tail, and the frequency row's analysis recorded from the first schematic runs.
     - ``test_line_sensitivity_matches_simulation``: the core's plain mirror gives 1.11 %/V in the analysis and 1.05 %/V in simulation at tt, 27 C (tests/cases/core_line.csv). The frequency window record in doc/analysis.md. The whole block has the replica-biased mirror, and its line bench gave +0.02 to +0.18 %/V at the nine points in the signoff run of 2026-12-22. Open row ``relaxation_clock:spec:line_sensitivity`` until the tile is extracted.
   * - 5
     - Wiring capacitors in the decks are counted twice after extraction, and would fail LVS in the schematic.
     - medium
     - No capacitors in decks or schematic, a maximum step of 0.1 ns, and a cshunt only as a measured fallback.
     - ``test_deck_follows_the_bench_rules`` holds every signoff deck to no capacitor but the 100 fF on CLK and a 0.1 ns maximum step, and benches/core_oscillation.sp follows the same rules. No transient stopped on "timestep too small" and no cshunt was needed. The operating point with EN high failed at some corners, so every block bench now starts with EN low (doc/benches.md). The comparison on the extracted netlist comes with the tile, open row ``aeglay:build:extraction``.
   * - 6
     - The reference npn13G2 and the start-up transients can exceed the 1.4 V V_CE limit, and a window of the last periods sees neither.
     - medium
     - The reference npn13G2 is cascoded, VCAS comes up before the tails, and V_CE is measured from EN low through enable, disable and re-enable on every npn13G2.
     - The stress bench runs from EN low through enable, a disable and a re-enable at every corner and temperature, and ``test_stress_bench_covers_every_npn`` holds it to every npn13G2 of the block, the V_BE/R device and its bias diodes included. It peaked at 1.243 V (slow, -40 C) in the signoff run of 2026-12-22. A first version with an npn13G2 cascode on the reference saw 2.53 V during start-up, so the cascode became an hv NMOS. VCAS is held at VDD while EN is low. Open row ``relaxation_clock:spec:vce_margin`` until the tile is extracted.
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

These cases were found by reading the plan and the specification. The arithmetic of each was repeated here, and both cases hold. Neither could be simulated, because the benches and the schematic they concern are not built yet.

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
     - The core bench already takes ten whole periods between interpolated crossings. The oscillation, line and drift benches are not built yet. Open row ``aeglay:review:crossing_count``.
   * - 11
     - Every bench runs CLK unloaded, though the block is budgeted to drive 100 fF. With 50 uA up and 150 uA down at the slow corner, 100 fF adds 1.5 ns of edge skew, 1.2 pp of duty error at 8 MHz, and the supply figure omits the load current.
     - medium
     - Every deck loads CLK with 100 fF to VSS outside the DUT, and the datasheet states the load (doc/benches.md).
     - Not built yet, because the core has no CLK. Open row ``aeglay:review:clk_load`` in signoff/pending until the benches exist.
