.. ==========================================================================
.. verification.rst  runs, run cost, crossings and mismatch
.. ==========================================================================

======================
lodrift verification
======================

1 Runs
======

Every row is judged by `signoff run` on the two configurations in
`signoff/`. The modulator's configuration (kind models) runs each bench at
tt, ss_cold, ss_hot and ff_cold, and simulates the drawn ota1 core as
extracted from its layout with capacitance only. The core's own
configuration (kind analog) runs DRC, LVS and extraction, the settle bench
on the extracted netlist at every corner, and the planted layout fault.
Mismatch runs use the kit's mismatch models with fixed seeds.

2 Run cost
==========

CI must land within 120 minutes on a machine with two cores, so the whole
of CI is held to 150 CPU-minutes on this machine. Each deck ends with
`rusage elapsed`, and `tools/cpu_table.py` sums those times per bench from
the run logs of the sign-off. A run is one ngspice process on one thread,
so its elapsed time is its CPU time when each job has a core of its own.

The table below is made by `python3 tools/cpu_table.py
build/signoff/lodrift/spec` after the CI run named under it.

CPU_TABLE

3 Whole-modulator run
=====================

The dcmean bench runs the whole modulator from the supply ramp. RST_INT
follows the supply up, falls 5 ns after the first rising clock edge and is
high again for cycle 32 alone, so the 128-cycle window (cycles 33 to 160)
starts from a reset. Each run prints its accepted time points
(tran_points) and its MOSFET count (mosfets), so its cost is tracked by
count as well as by time.

The table below compares the deck before and after the changes of this
revision, at tt and 0.35 FS, each run alone on this machine. The clock
drivers are two inverters of the project's own in place of four buf_8 and
seven buf_4 cells, which takes 114 MOSFETs out of every time point. Every
other lever tried is listed in the design failure log, section 8.

.. list-table::
   :header-rows: 1
   :widths: 34 12 12 12 12 12

   * - Deck
     - MOSFETs
     - Time points
     - CPU (s)
     - Error (%FS)
     - Start-up (cycles)
   * - Kit buffers, floating start
     - 854
     - 71359
     - 837
     - 0.156
     - 15
   * - Own drivers, latch divider, held reset
     - 751
     - 74372
     - 645
     - 0.156
     - 15

The run is 1.3 times cheaper, against the 2.5 times that the budget of 300
s a run needs. The faster settings (trapezoidal method, trtol = 20, a
strobe window narrowed to each corner's strobe) reached 201 to 305 s but
let decided comparator latches swap before phi2, and once corrupted the
loop at tt and at ss_cold, so they were not kept.

4 Crossings of the ranges
=========================

`make crossings` runs the shortest bench of each block once at four
crossings of the supply, temperature and passive ranges, outside CI. The
corners are defined in `signoff/crossings.toml`.

.. list-table::
   :header-rows: 1
   :widths: 28 12 10 12 14

   * - Crossing
     - Process
     - VDD (V)
     - Temperature (C)
     - Passives
   * - ss_cold_nominal
     - ss
     - 1.6
     - -40
     - typical
   * - ff_hot_low_supply
     - ff
     - 1.6
     - 85
     - typical
   * - ff_cold_high_passives
     - ff
     - 2.0
     - -40
     - high
   * - ss_cold_low_passives
     - ss
     - 1.6
     - -40
     - low

CROSSINGS

5 Mismatch
==========

Two benches run under the kit's mismatch models with fixed seeds in CI.
offset_ota2 holds ota2 in unity differential feedback and prints its input
offset. trim_reach runs int1 with its input shorted at trim codes 16, 0 and
31 and prints the untrimmed input-referred offset and the margin by which
codes 0 and 31 still bracket it, in LSB.

MISMATCH

6 Trim sweep against a pair offset
==================================

`tests/test_trim_pair_offset.py` copies the project, places a source of
+1 mV and of -1 mV in series with the gates of one side of ota1's input
pair, and runs the trim sweep at tt on the schematic beside an unchanged
copy. Every trim figure must move by less than 10 uV.

The run of this test on the tree of commit 25a79b9 gave the figures
below, in uV.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16

   * - Planted offset
     - Smallest step
     - Largest step
     - Span
     - Untrimmed offset
   * - none
     - 277.04
     - 287.95
     - 4311.12
     - 0.00
   * - +1 mV
     - 276.68
     - 287.91
     - 4310.39
     - 0.00
   * - -1 mV
     - 276.86
     - 286.20
     - 4310.41
     - -0.01

The largest move is 1.75 uV, in the largest step. Before the chopper
divider was rebuilt from two latches, the same test moved the untrimmed
offset by 1014 uV, because the divider did not toggle in a transient with
10 ns steps (see the design failure log, section 7).
