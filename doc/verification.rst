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

CI run of commit 52dc766 on a fresh clone (all four corners, 96 runs of
the modulator's configuration, eight runs at a time on eight cores). Its
spec group took 4114 s. The whole CI run took 26,631 s of user CPU time
(444 CPU-minutes) and 93 minutes on eight cores, against the budget of 150
CPU-minutes, so ci_time stays pending. The
dcmean runs use 85% of the spec group: 608 to 634 s a run at tt, 503 to
646 s at ss_hot and ss_cold, and 2534 to 2767 s at ff_cold, where each
time point needs about three times the Newton iterations (design failure
log, section 8). The trim sweep at ff_cold has the same excess, 1399 s
against 146 to 166 s at the other corners.

.. code-block:: text

   =============  ====  =========  ===============
   Bench          Runs  Total (s)  Largest run (s)
   =============  ====  =========  ===============
   cmp_threshold  4     275        78
   dcmean         20    20952      2767
   noise_ota1     4     14         5
   offset_ota2    20    6          0
   phases         4     51         14
   settle         4     214        69
   stab_ota1      4     182        82
   stab_ota2      4     87         29
   stab_sum       4     294        85
   switch         4     1          0
   trim_reach     20    791        54
   trimdac        4     1865       1399
   all            96    24731
   =============  ====  =========  ===============

Against the CI run of commit 262fa93, cmp_threshold fell from 597 to 275 s
and the dcmean runs at tt from 830 to 1040 s to about 620 s each, while
the dcmean runs at ff_cold stay the largest single cost.

3 Whole-modulator run
=====================

The dcmean bench runs the whole modulator from the supply ramp. RST_INT
follows the supply up, falls 5 ns after the first rising clock edge and is
high again for cycle 32 alone, so the 128-cycle window (cycles 33 to 160)
starts from a reset. Each run prints its accepted time points
(tran_points) and its MOSFET count (mosfets), so its cost is tracked by
count as well as by time.

Each run also prints diag_strobe_errors, the number of latch decisions in
the window that disagree with the sign of the comparator's preamplifier
outputs just before LAT rises, where those differ by more than 2 mV. It
read 0 to 4 in the 20 runs of the CI run of commit 52dc766, against
disagreements of hundreds of mV when the strobe window was removed.

The table below compares the decks of the last three revisions at tt and
0.35 FS. The first two rows were run alone on this machine with ota1 on its
schematic. The last row is the CI run of commit 52dc766, with the extracted
core and eight runs sharing the machine, which slows each run by up to 1.7
times, so its Newton iterations are the figure to compare.

.. list-table::
   :header-rows: 1
   :widths: 30 10 12 12 12 12 12

   * - Deck
     - MOSFETs
     - Time points
     - Newton iterations
     - CPU (s)
     - Error (%FS)
     - Start-up (cycles)
   * - Kit buffers, floating start
     - 854
     - 71359
     - not kept
     - 837
     - 0.156
     - 15
   * - Own drivers, latch divider, held reset
     - 751
     - 74372
     - 380,259 (counted with the gated latch)
     - 645
     - 0.156
     - 15
   * - Short strobe STB, trtol = 20, window of 5 to 15 ns, steps up to
       20 ns, extracted core
     - 900
     - 37325
     - 214390
     - 619 (loaded)
     - 0.156
     - 15

The iterations fell by 44%, but the extracted core and the new blocks added
149 MOSFETs. From 1.7 ms an iteration with 751 MOSFETs, scaled to 900, a run
at tt is estimated at about 440 s of one core on a quiet machine, against
the budget of 300 s. No quiet run of this deck was made.
At ff_cold a run needs 932,597 to 950,093 iterations for the same cycles
and took 2534 to 2767 s in that CI run. Every lever tried is listed in the
design failure log, section 8.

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

The figures below come from `signoff sim signoff/crossings.toml` on the
tree of commit 52dc766 (the command of `make crossings`, four jobs). All
figures are on the extracted ota1 core where a bench holds it. The rows are
the specification's and the project's, read at each crossing.

.. code-block:: text

   Row                Unit   ss_cold_nom  ff_hot_lowV  ff_cold_highRC  ss_cold_lowRC
   settling           ns     172.7        189.1        177.6           151.8
   trim_monotonic     uV     273.8        271.3        286.6           224.9
   trim_span          mV     4.319        4.300        4.531           3.992
   trim_step          uV     292.1        282.3        299.7           281.0
   offset_untrimmed   uV     -70.96       -71.84       -59.16          -65.81
   pm_ota1            deg    91.75        84.69        85.13           90.94
   pm_ota1_cm         deg    89.51        85.94        86.14           89.34
   pm_ota2            deg    72.96        70.55        74.45           70.51
   pm_ota2_cm         deg    94.48        91.63        90.46           97.41
   pm_sum             deg    92.84        84.87        87.87           90.83
   pm_sum_cm          deg    55.57        59.18        52.81           58.44
   clock_nonoverlap   ns     39.11        26.02        33.80           32.34
   clock_delayed_lag  ns     10.79        7.659        9.675           8.488
   clock_chop_gap     ns     1.346        0.734        0.579           1.330
   cmp_errors         count  0            0            0               0
   cmp_delay          ns     1.124        0.772        0.488           1.123
   gm_ota1            uS     224.3        181.1        231.4           224.3
   gain_ota1          dB     66.31        62.25        66.70           66.31
   noise_ota1         uV^2   56.98        96.39        54.46           64.91
   gain_ota2          dB     73.66        71.33        78.34           70.45
   gain_sum           dB     65.21        55.73        66.09           64.69
   switch_settling    tau    47.35        70.32        69.93           53.84

Every row holds at every crossing. LAT rises 7.3 to 10.7 ns after phi1
falls at the crossings, inside the strobe window of the whole-modulator
run, and STB lasts 3.6 to 4.8 ns. The trim sweep is monotonic at both slow,
cold crossings since the chopper divider was rebuilt (design failure log,
section 9). Before, it read steps of -870 and -377 uV there. The mismatch
benches run their seeds at ss_cold only, so they give no crossing figure.
The whole-modulator run is not repeated at the crossings.

5 Mismatch
==========

Two benches run under the kit's mismatch models with fixed seeds in CI.
offset_ota2 holds ota2 in unity differential feedback and prints its input
offset. trim_reach runs int1 with its input shorted at trim codes 16, 0 and
31 and prints the untrimmed input-referred offset and the margin by which
codes 0 and 31 still bracket it, in LSB.

In the CI run of commit 52dc766, at ss_cold over 20 seeds, the sigma of
ota2's input offset was 0.71 mV (row at most 1 mV). The worst trim reach
margin was 14.0 LSB (row at least 2 LSB), and the untrimmed input-referred
offset had a worst of -424 uV and a sigma of 243 uV. Before ota1's mirrors
were drawn in unit fingers the same figures were 12.8 LSB, -1013 uV and
354 uV (CI run of commit 1cf2e8e).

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

7 Model and calibration engine
==============================

The model rows run on `model/lodrift_model.sv`, a real-number model of the
loop in Icarus. Each model bench (model_dr, model_sndr, calib) and the
dcmean bench first run `model/characterise.py` at their own corner and
seed. Its four short ngspice decks read the blocks as they are in the
modulator's netlist, with the extracted ota1 core.

.. list-table::
   :header-rows: 1
   :widths: 16 42 42

   * - Deck
     - Blocks
     - Parameters
   * - caps
     - int1's network with ota1, int2's network with ota2, held in phi2,
       single-point AC runs
     - each Cs1 unit and Cf1 of each side, each trim bit of each side,
       Cs2, Cf2 and the summing-node parasitics
   * - loops
     - ota1, ota2 and sumamp each in its own network
     - DC gain, unity-gain frequency of the gain at the pins, slew after
       a 0.4 V step, offsets, and ota1's white density and the in-band
       flicker of its devices outside the chopper (estimates from .noise)
   * - quantizer
     - the quantizer and the ladder with the phases held
     - VREFP - VREFN, the four thresholds and each comparator's offset
   * - offset
     - int1 with clkgen, ladder and bias, code 16, input shorted
     - VT and the untrimmed input-referred offset, read as the trim
       benches read it
