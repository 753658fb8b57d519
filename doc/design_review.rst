Design review table
===================

This table holds the findings against the relaxation clock plan, with the check that covers each. The nine findings of the plan's first review (Design review of the relaxation clock plan) enter with the hand analysis of the clock.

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
   * - 1
     - A crossing count over a 2 us window resolves 2.5 % per count. At 9.55 MHz (2.25 V) and 9.95 MHz (2.75 V) both runs can count 39, so the line row reads 0 %/V for a true 8.2 %/V, and 12.2 MHz can read 12.0 MHz.
     - high
     - Frequency is the number of whole periods over the time between the first and last interpolated rising crossings. The count is printed as a check only (doc/benches.md).
     - Not built yet. Open row ``aeglay:review:crossing_count`` in signoff/pending until the oscillation, line and drift benches exist.
   * - 2
     - Every bench runs CLK unloaded, though the block is budgeted to drive 100 fF. With 50 uA up and 150 uA down at the slow corner, 100 fF adds 1.5 ns of edge skew, 1.2 pp of duty error at 8 MHz, and the supply figure omits the load current.
     - medium
     - Every deck loads CLK with 100 fF to VSS outside the DUT, and the datasheet states the load (doc/benches.md).
     - Not built yet. Open row ``aeglay:review:clk_load`` in signoff/pending until the benches exist.
