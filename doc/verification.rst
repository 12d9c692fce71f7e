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

CI must land within 120 minutes on a machine with two cores, so the plan
(lodrift architecture, section 11.1, CI on two cores) holds the whole of
CI to 180 CPU-minutes. Each deck ends with
`rusage all`, and `tools/cpu_table.py` sums the elapsed times per bench from
the run logs of the sign-off. A run is one ngspice process on one thread,
so its elapsed time is its CPU time when each job has a core of its own.

The table below is made by `python3 tools/cpu_table.py
build/signoff/lodrift/spec` after the CI run named under it. A command
bench prints cpu_s, the CPU time of all its processes (the block
characterisation, ngspice, Icarus), which the table takes in place of the
ngspice figure.

CI run of commit 6d7e199 on a fresh clone with an empty HOME (all four
corners, 166 runs of the modulator's configuration, eight at a time on
eight cores). Its spec group took 2580 s and met all 40 items. The planted
faults of trim polarity, the inverted decision and the zero threshold were
caught; that of the short Cs1 unit was not, since 32 of the 40 model_sndr
runs stopped in the characterisation (design failure log, section 11), so
the run read SIGNOFF FAIL and exited with 2. The whole run took 24,003 s
of user and 358 s of system CPU (406 CPU-minutes) and 67 minutes on eight
cores, against 15,044 s of user CPU in the CI run of commit c03b9a5, so
ci_time stays pending against 180 CPU-minutes.

The table is of the CI run of commit e50583a, which repairs the
characterisation, on a fresh clone with an empty HOME. Its spec group took
2309 s and met all 40 items; its runs add up to 18,048 s (20,239 s in the
CI run of commit 6d7e199). The dcmean runs use 56% of it, 10,145 s. The
characterisation's offset deck, which now reads the trim levels on
transistors, takes about 37 s in each of the 88 calib, model and dcmean
runs, about 3,300 s in all; model_sndr rose from 1006 s in the CI run of
commit c03b9a5 to 2388 s and calib from 587 s to 1546 s. All four
planted faults of the modulator were caught (1239 s), the ota1
configuration passed with its layout fault caught, and both read SIGNOFF
PASS, exit 0. The whole `.ci/run` took 22,341 s of user and 374 s of
system CPU (379 CPU-minutes) and 66 minutes on eight cores, so ci_time
stays pending against 180 CPU-minutes.

.. code-block:: text

   =============  ====  =========  ===============
   Bench          Runs  Total (s)  Largest run (s)
   =============  ====  =========  ===============
   cal_flow       1     154        154
   cal_rtl        1     8          8
   calib          24    1546       80
   cmp_threshold  4     361        92
   dcmean         20    10145      590
   model_dr       4     213        59
   model_sndr     40    2388       94
   noise_ota1     4     13         4
   offset_ota2    20    8          1
   phases         4     59         15
   settle         4     400        105
   stab_ota1      4     150        86
   stab_ota2      4     76         23
   stab_sum       4     296        91
   switch         4     2          1
   trim_reach     20    1213       72
   trimdac        4     1016       271
   all            166   18048
   =============  ====  =========  ===============

The model benches take at most 94 s a run, of which the characterisation's
offset deck takes about 37 s. That deck integrates with gear since the CI
run of commit 2a15221 (design failure log, section 10).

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
disagreements of hundreds of mV when the strobe window was removed. With
the trapezoidal method and the window at each corner's LAT it read 0 to 15
in the 20 runs of the CI run of commit a2f658d (15 at tt and -0.25 FS, 6
or fewer elsewhere), where every dc_mean and model_agreement figure was
within 0.39 %FS. Each run also prints diag_chopper_misses, the cycles in
which the chopper clock CHA did not change state, which read 0 in all 20.

In the CI run of commit 6d7e199, with the comparators' set-reset latch
rebuilt (each latch node drives one inverter) and the summer holding its
inputs until phi2 rises, diag_strobe_errors read 0 in 18 of the 20 runs,
1 at ff_cold and 0 FS and 2 at ff_cold and +0.35 FS, and
diag_chopper_misses read 0 in all 20. Each run prints mosfets_drawn, the
MOSFETs of the netlist as drawn (1133), and mosfets, those left once
parallel fingers are merged and dummies on one net are dropped (790).

The table below compares the decks of the last five revisions at tt and
0.35 FS. The first two rows were run alone on this machine with ota1 on its
schematic. The last three rows are the CI runs of commits 52dc766, a2f658d
and 6d7e199, with the extracted core and eight runs sharing the machine, which
slows each run by up to 1.7 times, so their Newton iterations are the
figure to compare.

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
   * - Drivers' nfets as 0.65 um fingers, trapezoidal method, window at
       the corner's LAT, steps up to 50 ns
     - 960
     - 33240
     - 147708
     - 458 (loaded)
     - 0.156
     - 15
   * - Redrawn ota1, merged fingers, breakpoints 3 ns ahead of phi2,
       P2D, phi1 and P1D, rebuilt comparator latch
     - 790 (1133 drawn)
     - 38510
     - 175772
     - 542 (loaded)
     - 0.156
     - 15

The iterations fell by 44%, but the extracted core and the new blocks added
149 MOSFETs. From 1.7 ms an iteration with 751 MOSFETs, scaled to 900, a run
at tt is estimated at about 440 s of one core on a quiet machine, against
the budget of 300 s. No quiet run of this deck was made.
At ff_cold a run needed 932,597 to 950,093 iterations for the same cycles
and took 2534 to 2767 s in that CI run. In the CI run of commit a2f658d it
needed 272,064 to 280,545 iterations and 756 to 787 s, and 137,590 to
161,917 iterations and 422 to 501 s at the other corners. Every lever tried
is listed in the design failure log, section 8. In the CI run of commit 6d7e199
the runs needed 196,170 to 200,354 iterations at ss_cold and ff_cold and
171,867 to 179,688 at tt and ss_hot, and ngspice took 476 to 625 s a run
with eight runs sharing the machine. The levers tried since are in
section 11 of that log.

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
falls at the crossings, and the whole-modulator run places its strobe
window at each corner from a clkgen run of its own. STB lasts 3.6 to 4.8 ns. The trim sweep is monotonic at both slow,
cold crossings since the chopper divider was rebuilt (design failure log,
section 9). Before, it read steps of -870 and -377 uV there. The mismatch
benches run their seeds at ss_cold only, so they give no crossing figure.
The whole-modulator run is not repeated at the crossings.

The table above is of the tree of commit 52dc766 and was not made again
for the redrawn ota1 core. Only cmp_threshold was rerun at the four
crossings, on the tree of commit cb1cb94 (the real summer and the rebuilt
set-reset latch), by `signoff sim signoff/crossings.toml cmp_threshold`:
cmp_errors read 0 at each, and cmp_delay 1.717 ns (ss_cold_nominal),
1.138 ns (ff_hot_low_supply), 0.811 ns (ff_cold_high_passives) and
1.609 ns (ss_cold_low_passives).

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

On the third revision of ota1, redrawn in mirror image (CI run of commit
6d7e199), the sigma of ota2's input offset was again 0.71 mV, the worst
trim reach margin 14.66 LSB (ss_cold seed 10), and the untrimmed
input-referred offset lay between -255.96 and +192.11 uV with a standard
deviation of 124.8 uV over the 20 seeds.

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

The model follows section 2 of the plan with each integrator's finite gain
and its settling in phi2 (slewing, then one pole at beta times the
gain-bandwidth product), kT/C noise of Cs1 and Cs2 at the corner's
temperature, ota1's white noise over the closed phi2 loop, the in-band
flicker of ota1's devices outside the chopper, the chopped ota1 offset as
an alternating charge that leaves an fs/2 ripple on x1, the offsets of
ota2, sumamp and each comparator, the four DAC units of each side, the 32
trim levels and the untrimmed offset. Noise figures are estimates from
.noise and kT/C.

The figures below come from the CI run of commit e50583a.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Figure
     - Result
   * - Dynamic range (model_dr)
     - 94.300 dB at tt, 95.842 dB at ss_cold, 93.902 dB at ss_hot and
       94.526 dB at ff_cold, with kT/C scaled by Ctop/Cs1, ota1's white
       term by its square and the fs/2 flicker term (93.995, 95.669,
       93.606 and 94.776 dB in the CI run of commit 6d7e199, before the
       offset deck alternated its DAC patterns)
   * - SNDR at -6 dBFS (model_sndr, ten seeds a corner)
     - 84.15 to 89.12 dB, worst at ss_hot seed 2
   * - Trimmed offset (calib)
     - 137.33 to 152.59 uV over the four corners, code 16, 684 cycles to
       CAL_DONE
   * - Trimmed offset, 20 seeds at ss_cold
     - 0 to 221.25 uV, codes 15 and 16
   * - Model against transistors (dcmean, model_diff_pct)
     - 0 %FS in 16 of 20 runs and 0.39 %FS (one output level in 128) in
       four (tt at -0.5 and +0.25 FS, ss_hot at +0.5 FS, ff_cold at
       +0.35 FS)
   * - Flow (slow and fast, 5% derate)
     - setup slack 97.75 ns, hold slack 0.103 ns, 0 routing violations

The trim levels come from transistor reads at the bench's own corner and
seed: the offset deck reads codes 31, 0, 0, 31 and 31 after a reset and
fits the chopped integrator's leak, the trim reference and the offset of
each chopper state, and the capacitor deck gives the bit ratios. The DAC
alternates its two patterns of y = 0 with the chopper state, so an
imbalance of its units stays out of the untrimmed offset. In the CI run of
commit e50583a the 32 levels of model_dr at ff_cold lay 3.05 to 15.83 uV
from those of the trimdac sweep at ff_cold (gear), against 30 uV allowed
(4.22 to 14.66 uV in the CI run of commit 6d7e199). The fit read a leak of
1.77% and a trim reference of 13.86 mV; the leak read 0 to 1.77% over the
runs at tt and ff_cold, so it is weakly fixed by the five reads. The
comparison was made by hand from the two runs' model.params and
trimdac.dat; no test repeats it.

The model runs a cycle in about 30 us of CPU (2.0 s for 65,792 cycles in
Icarus, measured in the CI run of commit 58897f8). A whole-modulator
transient at tt runs about 165 cycles in 422 to 458 s under CI load in the
CI run of commit a2f658d, 2.6 to 2.8 s a cycle, so the model is about 1e5
times faster a simulated cycle.

The calib runs also calibrate with ota2's offset set to +3 and -3 mV, three
times its sigma budget (design review, R1). Over the 20 seeds at ss_cold
the trimmed offset then stayed within 0 and 213.62 uV (CI run of commit
e50583a).
