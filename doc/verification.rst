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
`rusage all`, and `tools/cpu_table.py` sums the elapsed times per bench from
the run logs of the sign-off. A run is one ngspice process on one thread,
so its elapsed time is its CPU time when each job has a core of its own.

The table below is made by `python3 tools/cpu_table.py
build/signoff/lodrift/spec` after the CI run named under it.

CI run of commit 262fa93 (all four corners, 96 runs of the modulator's
configuration). Other simulations shared the machine during part of it, so
some elapsed times read high. The whole of that CI run took 28,486 s of
user CPU time (475 CPU-minutes) and 92 minutes on eight cores, against the
budget of 150 CPU-minutes, so ci_time stays pending. The dcmean runs use
394 of those minutes: 645 s at tt alone, 830 to 1040 s a run under full
load, and up to 2071 s at ff_cold, where about 120 time points fall in the
20 ns after each rising clock edge.

.. code-block:: text

   =============  ====  =========  ===============
   Bench          Runs  Total (s)  Largest run (s)
   =============  ====  =========  ===============
   cmp_threshold  4     597        198
   dcmean         20    23655      2071
   noise_ota1     4     9          2
   offset_ota2    20    8          1
   phases         4     56         15
   settle         4     204        66
   stab_ota1      4     162        95
   stab_ota2      4     72         26
   stab_sum       4     207        58
   switch         4     1          0
   trim_reach     20    694        42
   trimdac        4     1398       914
   all            96    27064
   =============  ====  =========  ===============

The trimdac run of 914 s is the tt run whose first codes read wrong before
the reset was lengthened. A trimdac run alone takes 122 to 190 s.

3 Whole-modulator run
=====================

The dcmean bench runs the whole modulator from the supply ramp. RST_INT
follows the supply up, falls 5 ns after the first rising clock edge and is
high again for cycle 32 alone, so the 128-cycle window (cycles 33 to 160)
starts from a reset. Each run prints its accepted time points
(tran_points) and its MOSFET count (mosfets), so its cost is tracked by
count as well as by time.

The table below compares the deck before and after the changes of this
revision, at tt and 0.35 FS, each run alone on this machine with ota1 on
its schematic (the extracted core adds its drawn fingers, 858 MOSFETs in
the CI runs). The clock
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

The figures below come from `signoff sim signoff/crossings.toml` on commit
1cf2e8e (the command of `make crossings`, run with one job). All figures
are on the extracted ota1 core where a bench holds it.

.. code-block:: text

   Bench      Figure           ss_cold_nom  ff_hot_lowV  ff_cold_highRC  ss_cold_lowRC
   settle     settle_ns        201.5        213.8        205.7           177.3
   stab_ota1  pm_dm_deg        91.8         85.3         86.2            91.1
   stab_ota1  pm_cm_deg        89.6         86.1         86.3            89.5
   stab_ota1  dc_gain_db       66.7         63.5         68.2            66.7
   stab_ota1  swing_gain_db    65.0         57.3         67.7            65.0
   stab_ota1  gm1_us           190.2        161.2        198.7           190.2
   stab_ota2  pm_dm_deg        73.0         70.6         74.5            70.5
   stab_ota2  pm_cm_deg        94.5         91.6         90.5            97.4
   stab_ota2  dc_gain_db       73.7         71.3         78.3            70.5
   stab_sum   pm_dm_deg        92.8         84.9         -               -
   stab_sum   pm_cm_deg        55.6         59.2         -               -
   stab_sum   dc_gain_db       65.2         55.7         -               -
   trimdac    trim_step_min    -870.0       271.1        263.8           -377.2
   trimdac    trim_step_max    1048.7       283.8        323.7           891.4
   trimdac    trim_span_mv     4.078        4.301        4.509           3.908
   trimdac    untrimmed_uv     -1021.6      276.6        -1104.7         -1125.7

The trim sweep misses trim_monotonic and trim_step at both slow, cold
crossings. The same irregular code-to-code jumps of up to 1 mV were seen
in single runs at ss_cold, where two runs of one deck differed by 1 mV at
the first code. Its cause is not found yet, so these crossings stay listed
in signoff/pending. gm1 at 85 C and 1.6 V on the fast process, 161.2 uS,
is 0.7% over its 160 uS row. Benches with a dash had not finished when this
record was written.

5 Mismatch
==========

Two benches run under the kit's mismatch models with fixed seeds in CI.
offset_ota2 holds ota2 in unity differential feedback and prints its input
offset. trim_reach runs int1 with its input shorted at trim codes 16, 0 and
31 and prints the untrimmed input-referred offset and the margin by which
codes 0 and 31 still bracket it, in LSB.

In the CI run of commit 262fa93, at ss_cold over 20 seeds, the sigma of
ota2's input offset was 0.71 mV (row at most 1 mV). The trim reach is
taken from the CI run of commit 1cf2e8e, whose trim_reach runs had finished
when this record was written (the run as a whole had not). At ss_cold over
20 seeds the worst margin was 12.8 LSB (row at least 2 LSB), and the
untrimmed input-referred offset had a worst of -1013 uV and a sigma of
354 uV.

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
