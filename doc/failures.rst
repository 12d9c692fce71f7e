.. ==========================================================================
.. failures.rst  design failures met and their fixes
.. ==========================================================================

===========================
lodrift design failure log
===========================

Each failure below was seen in a run of the named bench at the named corner
on the schematic. The fix is in the circuit or bench as it stands now.

1 First integrator and ota1
===========================

.. list-table::
   :header-rows: 1
   :widths: 22 30 30 18

   * - Failure
     - Cause
     - Fix
     - Run
   * - Netlist rejected for a repeated device name
     - Two devices of the input pair shared one name after a copy.
     - Unique names for every unit.
     - stab_ota1, tt
   * - Bias levels far from their targets
     - The resistors were sized for 2 kohm/sq, while res_high_po_0p35
       reads about 325 ohm/sq plus about 680 ohm at each end.
     - Lengths recomputed for 325 ohm/sq, six times longer.
     - stab_ota1, tt
   * - Fold sink current off its mirror ratio
     - The 2 um wide bias device and the wide sinks differ by the
       narrow-width threshold shift.
     - Bias device at L = 4 um, matched to the sinks.
     - stab_ota1, all corners
   * - Output common mode low
     - Channel-length modulation of the load replica against the loads.
     - Replica sized for the loads at a source-drain voltage of 0.3 V.
     - stab_ota1, tt
   * - Operating point lost in the loop-gain bench
     - Resistive servos loaded by switch leakage.
     - The servos act through 1 GH inductors, open above a few hertz.
     - stab_ota1, ss_hot
   * - Unchopped load offset too large
     - Small PMOS loads. The output chopper does not cover them.
     - 32/2 um loads, sigma(Vos) 1.2 mV.
     - stab_ota1, tt
   * - DC gain and current spread over corners
     - Short fold sinks.
     - Sinks 21 um wide and 4 um long.
     - stab_ota1, all corners
   * - Integrator output stuck near VDD for ten cycles after power-up,
       trim span 2.9 mV against 3.5 mV
     - The operating point leaves CMC at ground. Its nfet switches could
       not pass more than about 1 V, so the common-mode feedback recovered
       slowly, and the trim runs measured an OTA out of saturation.
     - Transmission gates on the CMC side of the common-mode feedback. The
       span became 3.88 mV.
     - trimdac, tt

2 Trim DAC
==========

.. list-table::
   :header-rows: 1
   :widths: 22 30 30 18

   * - Failure
     - Cause
     - Fix
     - Run
   * - Trim DAC running backwards, -247 uV a code
     - The level muxes were wired so that a set bit sampled VTN on the
       positive side.
     - Mux selects swapped, so that a set bit samples VTP.
     - trimdac, tt
   * - Trim sweep timed out after 15 minutes
     - A time step of 1 ns also sets ngspice's largest step, and 32 runs
       from power-up repeat the start-up each time.
     - Time step 10 ns, and one transient that steps the code every three
       cycles with an integrator reset. The sweep takes 3.6 minutes.
     - trimdac, tt

3 Second-integrator OTA
=======================

.. list-table::
   :header-rows: 1
   :widths: 22 30 30 18

   * - Failure
     - Cause
     - Fix
     - Run
   * - sigma(Vos2) 1.84 mV from a 70 um^2 pair
     - The kit gives pfet_01v8_lvt a mismatch coefficient of 10.9 mV um.
       pfet_01v8 (5.9 mV um) would fit 70 um^2, but its VSG of 1.12 to
       1.20 V at ss_cold leaves the tail no room at 1.6 V.
     - pfet_01v8_lvt pair of 320 um^2 a side.
     - stab_ota2, tt
   * - sigma(Vos2) 1.01 mV
     - Loads (0.45 mV) and sinks (0.30 mV) added to the pair's 0.86 mV.
     - Pair at a higher gm/ID, 8/8 um loads and 20 um long sinks, 0.88 mV.
     - stab_ota2, tt
   * - Output common mode 51 mV low
     - A 7 um sink against a 2 um replica carried 8 uA in place of 7 uA,
       from the narrow-width effect.
     - Sinks built from copies of the replica unit, -1.5 to -12.4 mV.
     - stab_ota2, all corners
   * - Netlist rejected for nfet_01v8 at L = 24 um
     - The kit's binned model stops at L = 20 um.
     - L = 20 um.
     - stab_ota2, tt
   * - Bias levels out of range at ss_cold and ss_hot
     - The IBN pin sat at 0.215 V at ss_cold, and at ss_hot the PMOS
       cascode had 0.18 V across it.
     - Cascode resistor cut to 22 kohm and the diode back to 32/2 um.
     - stab_ota2, ss_cold and ss_hot

4 Summing amplifier
===================

.. list-table::
   :header-rows: 1
   :widths: 22 30 30 18

   * - Failure
     - Cause
     - Fix
     - Run
   * - DC gain 51.6 dB at ss_hot
     - Regular nfet loads left the input pair 0.23 V of source-drain
       voltage, and an lvt pair at L = 0.5 um has a high output
       conductance.
     - lvt nfet loads and an L = 1 um pair, 62.6 to 65.6 dB.
     - stab_sum, all corners
   * - Output common mode 30 to 41 mV low
     - Narrow replica device with its own narrow-width threshold and a
       drain voltage unlike the drivers'.
     - Full-width replica unit at 10 uA and a trimmed PMOS replica, 0 to
       -12 mV.
     - stab_sum, all corners
   * - Summer output 0.6295 V for a 0.6 V step at ss_cold
     - Shorting the outputs in phi2 kicks the first-stage outputs through
       the Miller capacitors, and the kick decays with a 200 ns time
       constant, so 31 mV stayed on Cfs.
     - The first-stage outputs are shorted in phi2 as well.
     - summer transient, ss_cold

5 Quantizer
===========

.. list-table::
   :header-rows: 1
   :widths: 22 30 30 18

   * - Failure
     - Cause
     - Fix
     - Run
   * - Seven wrong decisions at +/-5 mV from a threshold, each the
       opposite of the previous one
     - A 0.2 ns time step across a latch that regenerates in under 1 ns.
       The same deck with a 0.05 ns step made no error.
     - Breakpoints every 0.25 ns through each strobe window of the bench.
     - cmp_threshold, ff_cold
   * - Bitstream flipped at the start of phi1, delay read as 2447 ns
     - 5 ns time steps let the set-reset latch lose its state. With a
       0.1 ns step the latch held.
     - Time step capped at 0.2 ns in the threshold bench, and a check
       that each output still holds 1 ns before the next strobe.
     - cmp_threshold, ff_cold

6 Whole modulator
=================

.. list-table::
   :header-rows: 1
   :widths: 22 30 30 18

   * - Failure
     - Cause
     - Fix
     - Run
   * - One whole-modulator run took 1113 s of CPU time, against the
       480 s budget
     - Sparse solver and a 5 ns step, which ngspice also takes as its
       largest step.
     - KLU and a 10 ns step, 1.7 times faster on a 22 us cut of the run.
       The trapezoidal method (2.4 times) and trtol = 20 (3.2 times) were
       rejected, because they moved the start-up waveform of x1.
     - dcmean cut to 22 us, tt
   * - Mean error 9.2% FS at 0.35 FS and start-up never settled, with 23
       of 140 decisions off the summer output's quantized value
     - Numerical. The strobe comes from clkgen and is no breakpoint, so
       the solver stepped across it in one 0.5 ns step and settled the
       latch on the wrong side, and a set-reset latch flipped inside a
       1 ns step. The integrators and the summer tracked the ideal loop
       equations within 2 mV throughout.
     - A breakpoint source in the bench every 0.5 ns from 3 to 22 ns after
       each falling clock edge. The error became 0.16% FS, and 1 to 3
       decisions in 128 differ from the quantized summer output, each
       within 8 mV of a threshold. The bench prints this count as
       diag_decision_slips.
     - dcmean at 0.35 FS, ff_cold, ss_cold and tt

7 Revised ota1, drawn core and benches on the real blocks
=========================================================

The failures below were met while the first integrator's amplifier was
revised and drawn and the benches were moved onto the blocks from
`circuits/`. Runs on the drawn core say extracted.

.. list-table::
   :header-rows: 1
   :widths: 22 30 30 18

   * - Failure
     - Cause
     - Fix
     - Run
   * - ota1 gain 55.3 dB at ss_cold and 59.2 dB at ss_hot after the
       loads moved inside the chopper
     - The PMOS loads sat at 0.16 to 0.23 V across them against a
       saturation voltage of 0.17 to 0.21 V.
     - Narrower triode device under the PMOS cascode replica. Gain 64.1
       to 67.1 dB.
     - stab_ota1, tt, and open-loop decks at each corner
   * - x1 common mode 38 mV below VCM, up to 65 mV at ss_cold
     - The load replica diode ran at about 1.2 V across it while the
       loads run at about 0.25 V.
     - Replica cascoded (XMPRK), so it runs at the loads' drain voltage.
       The gap at the load gates is within 23 mV at every corner.
     - settle, tt
   * - Full-gain output range of +/-0.45 V at ss_hot
     - The fold sinks need 0.32 V there, which lifts the fold nodes to
       0.40 V.
     - Wider sinks and a longer fold-level device, for +/-0.47 V. The
       swing gain is printed by stab_ota1. Still short of the +/-0.5 V
       that x1 reaches at full scale, where the gain falls by about 6 dB.
     - stab_ota1, ss_hot, swing_gain_db
   * - Minimum metal-3 area (7 KLayout and 21 Magic markers)
     - A port met in one routing channel only got a 0.4 um trunk.
     - Trunks are at least 1 um long.
     - ota1 drc
   * - Via2 enclosure (via2.5, via2.4a)
     - The metal-2 pad under the VSS via stack to the guard ring was
       0.34 um wide.
     - Pad 0.40 um wide.
     - ota1 drc
   * - A 1 mV offset planted in ota1's pair moved the untrimmed offset by
       1014 uV, although both reads of a code were in one chopper state
     - The chopper divider, an edge-triggered flip-flop with its inverted
       output fed back, toggled at random under 10 ns time steps. CHA
       stayed high for several cycles in gear and ran in a pattern of
       three cycles with the trapezoidal method, so the chopper did not
       chop in the trim sweep. The phases bench, at 0.2 ns steps, had
       shown clean toggling.
     - A master latch open in phi2 and a slave latch open in phi1, which
       the 20 ns non-overlap keeps apart. Every trim figure then moved by
       less than 1 uV.
     - tests/test_trim_pair_offset.py, trimdac at tt
   * - Trim steps of 251 to 374 uV alternating from code to code on the
       extracted core, untrimmed offset 325 uV
     - The layout's parasitic capacitances differ between the two sides
       of the choppers, so the residual after two integrations depends on
       which chopper state comes first, and codes of three cycles start
       in alternate states.
     - Codes of two cycles with no reset, each starting in one chopper
       state, gave even steps at tt (271 to 309 uV) but steps of -897 to
       +1108 uV at ss_cold, where two runs of the same deck differed by
       1 mV at the first code. The sweep keeps codes of three cycles with
       a reset in each, which hold every trim row at ss_cold (steps 171
       to 359 uV). Open.
     - trimdac, tt and ss_cold, extracted
   * - Trim sweep at tt on the extracted core with a step of -2001 uV at
       code 2
     - The x1 reading after the reset still moved for the first four
       codes in one chopper state (-2.46, -4.79, then -3.33 mV from code
       4 on), because six cycles of reset did not let the output common
       mode settle from power-up.
     - 14 cycles of reset before code 0. Steps 270.5 to 286.7 uV at tt.
     - trimdac, tt, extracted (CI run of commit 262fa93, then a single
       run)
   * - startup read 160 to 161 cycles at every corner, against 32, on the
       extracted core
     - x1's common mode rises to 60 to 67 mV above VCM within 30 us and
       stays there, against 4 to 45 mV on the schematic in the same cut
       of the run. The switched-capacitor loop only copies the load-gate
       level of the replica, so any difference between the replica and
       the drawn loads and sinks reaches the output. The layout draws the
       loads in 5 um fingers and the sinks in 3 um fingers, which fall in
       other model bins than the schematic's 20 and 12 um devices, while
       the replica and the bias devices keep their own widths.
     - Tried first: fingers twice as wide in the layout, which the array
       generator could not draw. Then every mirror and replica was
       written as the drawn unit fingers, one width and length a family
       at matched current density (section 9), and the clock tracks were
       moved away from the held CMFB nets. x1's common mode then stays
       within 9 mV of VCM at every corner on the extracted core.
     - dcmean, every corner, extracted, and a 30 us cut at tt on both
       netlists
   * - stab_ota2 margins of 0 degrees at ss_cold, ss_hot and ff_cold
     - The operating-point servos on the summing nodes were wired for
       positive feedback, since SN drives the amplifier's positive input.
       At tt Newton's method had found the unstable balance point.
     - SN is driven with VCMI less half the output difference. Margins of
       70.5 to 75.3 degrees at every corner.
     - stab_ota2, every corner
   * - stab_sum took 90 s of CPU for 9 s of analysis
     - ngspice expanded the netlist three times (the first load and two
       resets), and its expansion time grows faster than the device
       count: ten loop copies each with a quantizer took 93 s to expand.
     - Probes switched by alter instead of reset, and the differential
       and common-mode probes share one copy of the symmetric network.
       The margins are unchanged to 0.001 degrees.
     - stab_sum, tt
   * - The trim sweep took 320 s of CPU at tt
     - Gear integration on 102 cycles.
     - Trapezoidal method, 114 s on the schematic, with every trim figure
       within 3 uV of gear. About 190 s on the extracted core under load.
     - trimdac, tt
   * - stab_ota1 found no operating point at ss_hot and ff_cold (singular
       matrix at the common-mode node inside ota2)
     - With the phases held, the switched-capacitor common-mode loops of
       ota2 and sumamp, which load x1, leave their control nets floating
       at DC.
     - Operating-point servos through 1 GH on those two control nets, set
       from their own VBP and output common-mode error.
     - stab_ota1, ss_hot and ff_cold
   * - stab_ota1 took 66 to 146 s of CPU
     - Six loop copies with their loads, each operating point reached
       only through about 700 gmin-stepping iterations.
     - One loop copy whose phases are stepped by alter, and nodesets on
       the integrator nodes. 10 to 24 s at tt, ss_cold and ss_hot. At
       ff_cold ota1's own operating point still needs gmin or source
       stepping, and the run takes 75 s.
     - stab_ota1, every corner, extracted
   * - One copy shared by the differential and common-mode probes read a
       differential loop gain of 36.8 dB instead of 66.4 dB
     - The extracted core is not symmetric, so each probe's response
       leaks into the other's formula.
     - Separate AC passes for the two probes in stab_ota1. stab_sum
       keeps the shared copy, because summer and sumamp stay schematic.
     - stab_ota1, tt, extracted
   * - settle read x1 25 mV off with 1 to 5 ns largest steps
     - The solver stepped across the chopper edge before the DAC step.
     - The 0.5 ns largest step is kept, and the run ends 1 us after the
       step, where x1 has moved by less than 1 uV for 0.5 us.
     - settle, tt
   * - gm1 8% lower on the extracted core than on the schematic, 165.5 uS
       at ss_hot against 160 uS
     - The drawn pair and tail fingers (3 and 5.5 um) differ in the
       models from the schematic's 12 and 88 um devices, and the core drew
       about 6 uA less.
     - The tail is drawn and simulated as 4 um fingers at 30 uA. gm1 is
       187 uS at ss_hot on the extracted core.
     - stab_ota1, ss_hot, extracted
   * - Trim steps of -870 to +1049 uV at ss, -40 C, 1.6 V with nominal
       passives, and -377 to +891 uV with low passives
     - The chopper divider missed toggles (section 9).
     - Divider of plain-device nand gates. Steps of 262 to 295 uV at ss,
       -40 C, 1.6 V.
     - trimdac at the crossings, commit 1cf2e8e, extracted

8 Cost of the whole-modulator run
=================================

Each attempt below is one dcmean run at tt and 0.35 FS unless the row says
otherwise, judged against the deck as it stood (837 s of CPU, 71359 time
points, 0.156 %FS, start-up 15 cycles, 3 decision slips on this machine).
A swap is a decided comparator latch changing state several nanoseconds
after the strobe, before phi2 uses the bits. The target of 300 s was not
reached by a deck that could be kept, so ci_time stays pending.

.. list-table::
   :header-rows: 1
   :widths: 34 10 12 12 32

   * - Change
     - CPU (s)
     - Points
     - Error (%FS)
     - Verdict
   * - Own clock drivers (two inverters) for buf_8 and buf_4, reset held
       through the ramp
     - 700
     - 74442
     - 0.234
     - kept. At the cells' widths the plain pfets rose faster and the
       non-overlap fell to 19.87 ns at ff_cold, so the output pfets are
       narrower (20.30 ns).
   * - The above with the trapezoidal method
     - 416
     - 55946
     - 0.234
     - not kept. With a narrow strobe window at ss_cold it held ota2's
       output common mode 153 mV off after the reset, and start-up read
       36 cycles.
   * - Strobe window narrowed to 4 ns at each corner's strobe
     - 505
     - 54573
     - 0.156
     - swaps once the trapezoidal method or trtol = 20 was added
   * - Narrow window with trtol = 20 (gear)
     - 305
     - 35330
     - 0.234
     - swaps at tt with a 1 ns window, and at ss_cold (0.625 %FS). Once
       start-up read 100 cycles at tt, and once x1 swung to +/-1.2 V at
       ss_cold.
   * - Narrow window with trtol = 20 and breakpoints at the comparators'
       input-switch edge
     - 328
     - 36982
     - 0.234
     - swaps remained at ss_cold, not kept
   * - Own clock drivers and the latch divider, today's window and
       solver settings (the deck as it stands)
     - 645
     - 74372
     - 0.156
     - kept. 620 s at 0 FS. The steps must stay small from the strobe
       to the start of phi2, or the latches swap.

   * - Set-reset latch gated by the strobe LAT, today's window and
       settings
     - 835
     - 73654
     - 0.156
     - D0 and D2 still fell and rose again 18 ns after the rising edge
       (section 9). Iterations 380,259.
   * - The above with trtol = 20
     - 557
     - 55651
     - 0.156
     - clean at tt, but at ss_cold 0.625 %FS, 279 late changes of D and
       three codes that were not thermometer codes. Not kept.
   * - The above with a breakpoint every 1 ns in the window
     - 742
     - 42320
     - 0.156
     - 17 decision slips against 7, and only 12% fewer Newton
       iterations (222,264), since each point took more. Not kept.
   * - The above with no window
     - 593
     - 27441
     - 65.1
     - the latches stepped across the strobe. Not kept.
   * - chgtol = 1e-16 or 1e-15 in place of the window (25 us cut)
     - 101 to 270
     - 5076 to 23865
     - cut
     - latch decisions against the preamplifier outputs wrong by up to
       0.7 V with trtol = 20, or three times the iterations with the
       default trtol. Not kept.
   * - bypass = 1 (25 us cut)
     - 123
     - 8578
     - cut
     - 1.5% more iterations. Not kept.
   * - Short strobe STB for the set-reset latches, trtol = 20, window of
       0.5 ns steps from 3 to 22 ns
     - 1071
     - 56518
     - 0.156
     - no late change of D at tt or ss_cold, strobe errors 2 and 0.
       259,876 iterations. Kept as the base.
   * - The above with the window cut to 5 to 15 ns and steps up to 20 ns
     - 561
     - 37431
     - 0.156
     - kept. 215,361 iterations, 17% fewer. The CPU figure was taken
       with four other runs on the machine.

   * - The kept deck at ff_cold and 0.35 FS
     - 2534
     - 61569
     - 0.156
     - 950,093 iterations in the CI run of commit 52dc766, against
       214,390 at tt. A first run stopped at the bench's former 40-minute
       limit. A 6 us cut needs 15.7 Newton iterations a time point against
       4.6 at tt, with steps of 5, 10 or 20 ns alike, with Sparse as with
       KLU, with the default trtol, and with gmin or rshunt raised. clkgen
       alone needs twice its tt iterations there, its divider replaced or
       not, and the trim sweep at ff_cold needs 818,000 iterations (1398 s)
       against 92,000 at tt. The cause is not found. The bench's limit is
       90 minutes.

The CPU figures of this revision's rows were taken with other runs on the
machine and differ from a quiet machine by up to 1.7 times, so the
accepted points and Newton iterations are the figures to compare. The
run stays above its 300 s, and ci_time stays pending.

The CI run of the model revision (commit 0707dbe and the commits before it)
did not finish within the 120 minutes of CI, so the run was taken up
again. The rows below are dcmean runs at tt and 0.35 FS unless the row
says otherwise, eight runs sharing the eight cores, against the deck of
that revision (208,549 iterations, 36,861 accepted points, 8,329 rejected,
605 s at 0 FS, strobe errors 1).

.. list-table::
   :header-rows: 1
   :widths: 34 10 12 12 32

   * - Change
     - CPU (s)
     - Iterations
     - Error (%FS)
     - Verdict
   * - clkgen alone at ff_cold with the drivers' nfets as separate 0.65 um
       fingers at 0.15 um (the cells' own fingers)
     - 25 s for 20 us
     - 26,167
     - n/a
     - kept. 49,682 iterations with one wide device per stage, and 47,367
       with the 5.2 um device split in two of 2.6 um. The kit bins
       nfet_01v8 by width, and the 1 to 3 um bin at 0.15 um is the one
       that needs the extra Newton steps at ff and -40 C, while the
       0.55 to 1 um bin of the standard cells does not. nf does not move
       a device to another bin, and nf = 8 on 5.2 um stops ngspice with
       negative mobility.
   * - Window 0.5 ns every 1 ns
     - 887
     - 195,651
     - 0
     - strobe errors 6 against 1. Not kept.
   * - No window
     - 831
     - 181,612
     - 52.3
     - Not kept. The window costs only 13% of the iterations.
   * - Trapezoidal method with the old window
     - 719
     - 135,655
     - 0
     - 532 rejected points against 8,329. Strobe errors 9.
   * - Trapezoidal method, window cut to 8.5 to 14 ns after the falling
       edge, steps up to 50 ns
     - 543
     - 109,991
     - 0
     - strobe errors 3 at 0 FS
   * - The above with tlat, the window at 1 ns before to 4 ns after LAT as
       a clkgen run at the corner places it, and the drivers' fingers
     - 353 to 444
     - n/a
     - 0 to 0.39
     - at ss_hot the loop lost its decisions (126 to 167 strobe errors,
       x2 at 1.44 V, start-up 135 and 161 cycles), and strobe errors 59
       to 83 at tt. In the whole run LAT rose 10.7 ns after the falling
       edge at ss_hot against 12.8 ns from the clkgen run, because steps
       of 2 to 3.5 ns through clkgen's delay chain moved it. The old
       window from 5 ns had kept the chain in small steps at every corner
       but ss_cold, where LAT rises at 15.4 ns, past its end. Not kept.
   * - The same deck at ss_hot and 0.5 FS with the old window, with and
       without the trapezoidal method
     - 630
     - 118,206
     - 0
     - with the old window the run was clean (start-up 14, strobe errors
       5), so the window's place was at fault and not the method
   * - Eight steps through the delay chain from 2 ns after the edge to
       1 ns before LAT, then 0.5 ns to 3 ns after LAT, trapezoidal, steps
       up to 50 ns
     - 389 to 468
     - 109,759 to 132,933
     - 0 to 0.39
     - LAT now lay in the window at every corner, crossed in steps of
       0.15 to 0.22 ns. Strobe errors 2 to 4 at ss_cold and ss_hot, but
       11 to 20 at tt and 9 to 17 at ff_cold (256,000 iterations, 751 to
       792 s). With gear the same window gave 0 errors and 197,830
       iterations, with gear and trtol = 40 6 errors and 136,150. xmu of
       0.4, 0.3 and 0.2 gave 3, 23 and 11. Not kept.
   * - The above with 0.1 ns steps from 0.6 ns before LAT to 1.4 ns after
     - 520
     - 148,009
     - 0.23
     - strobe errors 2. Kept.
   * - The kept deck at every corner, 0.35 and 0.5 FS
     - 480 to 538, 832 and 877 at ff_cold
     - 138,705 to 161,917, 278,939 and 280,545 at ff_cold
     - 0 to 0.39
     - strobe errors 0 to 6, start-up 14 to 16 cycles, model_diff_pct 0
       to 0.39. At ff_cold the run needs 3.4 times fewer iterations than
       before (280,545 against 950,093).

The two hazards below were open until the strobe was split (section 9). The deck as it was also swaps at
ss_cold, 32 to 47 ns after the falling clock edge and past its window, with
one non-thermometer code inside the 128-cycle window. And at tt the
bitstream changes about 18.5 ns after the rising clock edge in 63
transitions and holds a non-thermometer code through phi1, after the DAC
has used the bits, although the set-reset latches are meant to hold D for
a whole cycle. The decision-slip count does not see either of them, and
neither has been traced to its cause yet.

9 Strobe, chopper divider and common mode of the drawn core
===========================================================

The failures below were found while the whole-modulator run was made
cheaper. Each was traced with its internal nodes saved in a short copy of
the bench.

.. list-table::
   :header-rows: 1
   :widths: 22 30 30 18

   * - Failure
     - Cause
     - Fix
     - Run
   * - The CI run of commit c5ba790 ended in an error: two dcmean runs at
       ff_cold were stopped at the bench's 40-minute limit.
     - One whole-modulator run took 2,200 s and more at ff_cold with the
       machine fully loaded (89,000 time points).
     - The cheaper run of section 8.
     - CI of c5ba790, dcmean, ff_cold
   * - D changed 18 to 20 ns after the rising clock edge in 60 to 106
       transitions a run at tt, and 32 to 47 ns after the falling edge at
       ss_cold, with up to three codes that were not thermometer codes.
     - The regenerative latch held its decision from phi1d falling to
       phi1 rising, and the set-reset latch behind it stayed open all
       that time. With comparator 0's nodes saved, XA and XB exchanged
       states within one 0.33 ns step while the preamplifier outputs had
       moved by 60 to 80 mV as the threshold switches opened. No device
       can do that while XXPB is off, so Newton's method had jumped the
       held latch to its other state, and the set-reset latch followed.
     - The set-reset latch is gated by STB, a pulse of 2.7 ns (ff_cold)
       to 6.1 ns (ss_cold) that clkgen starts with LAT. Gated by a short
       LAT alone, it still swapped once LAT fell at ss_cold, where the
       reset of the latch and the closing of the gate met in one step.
       No late change of D is left at tt or ss_cold.
     - dcmean, tt and ss_cold, 0.35 FS
   * - The trim sweep was not monotonic at ss, -40 C, 1.6 V (steps of
       -870 uV), and now and then at ss_cold.
     - The chopper divider (kit latch cells) missed a toggle in slow,
       cold transients, so the two reads of a code fell in one chopper
       state and kept ota1's offset. Its storage node has almost no
       capacitance in the cell netlist and jumped to the other state
       between two time points. A divider of kit nand cells with 5 fF on
       each state node still missed one to five toggles a sweep, one of
       them with nothing switching at all.
     - The divider's nand gates are drawn from plain devices, whose
       drains carry their diffusion, with 5 fF of wiring on each state
       node. The trimdac bench records the chopper level at each read
       and its post script refuses a sweep with an unchopped code. No
       miss in the sweep at tt, ss_cold or ss, -40 C, 1.6 V, or in 105
       cycles of clkgen alone with 20 ns steps.
     - trimdac, ss_cold_nominal crossing, and a clkgen deck of 105
       cycles
   * - settle read 296 ns at tt and x1 reached -0.18 V where -0.5 V was
       due, with the new divider.
     - The operating point settled both divider latches at their balance
       point, so both chopper clocks were low and ota1 started with its
       choppers open. The CMFB capacitors took charge from that state.
     - An .ic that starts the divider's output low, in clkgen. A
       .nodeset there was lost when the operating point needed gmin
       stepping. 174 ns and -0.47 V again, 140 to 213 ns over the four
       corners.
     - settle, tt
   * - The chopper gap of the phases bench read -1,953 ns with the new
       divider.
     - The bench measured the first chopper edges, which come from the
       power-up state.
     - The edges are measured after 1.5 us.
     - phases, tt, ss_cold, ff_cold
   * - x1's common mode 20 to 26 mV off in a static check on the extracted
       core, and 23 mV off at ss_cold on the schematic
     - Each mirror and replica was one wide device in the schematic, while
       the layout draws 3 to 6 um fingers, and the kit's models depend on
       finger width. Ratios tuned on the schematic were off once drawn.
     - Every mirror family is written as unit fingers of one width and
       length at matched current density (tail 24 x 4 um, sinks 8 x 1.5 um
       a side, loads 4 x 5 um, PMOS cascodes 8 x 6 um, replicas one or two
       units), and the layout draws exactly those. Writing w and nf on one
       device gave 47.9 uA against 44.5 uA for the same fingers as
       separate devices, so each finger is its own instance. Static error
       +2.5 to +5.9 mV on both netlists.
     - ota1 alone with its outputs held at VCM and its inputs at VCMI,
       four corners, both netlists
   * - x1's common mode alternated by about 55 mV with the chopper state
       on the extracted core
     - The CHB trunk ran beside CMO (8.9 fF), then, with the trunks
       reordered by name, CHAN beside BP (10.5 fF).
     - Explicit trunk order, with the held CMFB nets nearest the devices
       and the clocks beyond the quiet nets.
     - int1 over 40 cycles, tt, extracted
   * - x1's common mode a steady 24 to 29 mV low on the extracted core
     - Clock tracks in the routing channels ran beside AP (P1B, 3.4 fF)
       and CMO (P2B and P2). The edge on AP at the end of phi1 reaches BP
       through the refresh capacitor before BP is isolated, so charge is
       lost every cycle.
     - Clock tracks at the bottom of each channel and held nets at the
       top. x1's common mode within 9 mV of VCM at every corner. A
       remaining 1 fF from CHB to CMO gives about 3 mV of alternation.
     - int1 over 40 cycles, tt, extracted, and runs with those
       capacitances removed from the netlist


10 Model, calibration engine and flow
=====================================

The failures below were met while the model, its characterisation, the
calibration engine and its flow were built. The figures of the
characterisation come from `signoff sim` of the model benches, one corner
at a time.

.. list-table::
   :header-rows: 1
   :widths: 22 30 30 18

   * - Failure
     - Cause
     - Fix
     - Run
   * - The characterisation takes about 53 s of CPU at ff_cold against
       about 20 s, 37 s of it in the short int1 transient that reads the
       untrimmed offset (27,000 Newton iterations for 1,119 time points,
       against 2,962 for 386 at tt).
     - clkgen alone over 3.5 us needed 9,250 iterations at ff_cold and
       3,437 at tt. With the clock drivers' nfets at a length of 0.18 um
       it needed 3,944. Neither 2 fF on the drivers' middle nodes
       (9,919), hvt pfets (10,836), pfets at 0.18 um (11,942) nor gear
       integration (9,250) changed it, while ff at 27 C (3,709) and tt at
       -40 C (5,592) did not show it. The kit's nfet_01v8 at 0.15 um
       needs many Newton steps at each clock edge at ff and -40 C. This
       is also the excess of the whole-modulator run at ff_cold (section
       8).
     - Tried: the drivers' nfets at 0.18 um with widths raised by the
       same ratio. The phases stayed put (non-overlap 20.345 ns at
       ff_cold), the offset transient fell to 15.8 s, and a dcmean run at
       ff_cold and +0.5 FS to 448,909 iterations and 1,178 s (from about
       940,000 and 2,534 to 2,767 s). But the whole-modulator runs lost
       accuracy: at ss_cold and 0.35 FS x2's common mode left its 50 mV
       band in cycle 143, so startup read 144 cycles against 15 with the
       old drivers in the same deck, with 16 latch decisions that
       disagreed with their preamplifier against 2. At ff_cold startup
       read 31 cycles with 12 such decisions. The change was withdrawn.
       Only the drivers of P1, P1B, P2, P2B (6,960 iterations) or only
       the others (8,316) do not reach the gain. The drivers' nfets were
       later drawn as separate 0.65 um fingers, which leaves the slow
       model bin with no change of length (section 8), and the
       characterisation then took about 34 s at ff_cold with the machine
       fully loaded.
     - clkgen over 3.5 us at tt and ff_cold; phases at tt, ss_cold,
       ff_cold and the four crossings; dcmean at tt, ss_cold, ss_hot
       (0.35 and 0.5 FS) and ff_cold (0.5 FS) with each driver
   * - The untrimmed offset read 54.2 uV at tt with no reset after the
       operating point, and 60.35 uV with one reset cycle.
     - The first integration started from the operating point's charge.
     - One reset cycle before the two reads.
     - characterisation at tt
   * - The untrimmed offset read 39.8 uV at ff_cold with both reads in one
       chopper state and 51 to 54 uV in the other, while they agreed
       within 0.3 uV at tt.
     - The residue of ota1's offset after chopping differs between the
       two chopper states at ff_cold.
     - The divider of the characterisation deck starts in the state that
       the trim benches read, so the model's offset is that of the trim
       figures.
     - characterisation at tt and ff_cold
   * - The logic bench reported 64 false failures with a parameter file
       of 2% DAC unit mismatch.
     - With the input shorted the loop idles on the middle DAC level, so
       unit mismatch leaves an offset of vref (w0 + w1 - w2 - w3) / a1,
       which the expected code left out. The same term was in the
       characterised untrimmed offset, read with y = 0, and the model
       adds it again from the unit weights.
     - The bench adds the term to the expected offset, and the
       characterisation takes it out of the untrimmed offset, so it is
       counted once.
     - cal_rtl on a stress parameter file, and calib at ss_cold with
       mismatch
   * - The calibration testbench counted 683 cycles to CAL_DONE where the
       engine takes 682.
     - The loop read CAL_DONE in the same time step as the rising edge
       that sets it, before the non-blocking update, and waited one more
       edge.
     - The edges are counted by an always block that stops on CAL_DONE.
     - calib, tt, nominal parameters
   * - The first engine needed rst_n released just after a rising edge of
       CLK, and the flow timed rst_n as a clocked input released 2 to
       100 ns after the edge.
     - A power-on reset can be released at any time, so the first cycles
       of the sequence could see a metastable state.
     - Two registers synchronise the release, rst_n is a false path into
       them, and the sequence runs from the synchronised reset. The
       calibration takes 684 cycles, and the routed engine has a hold
       slack of 0.103 ns at the fast corner.
     - cal_rtl and the flow
   * - The CI run of commit 2a15221 ended in an error: the model_sndr run
       of ff_cold seed 3 stopped in its characterisation, because the two
       x1 reads of the offset deck fell in different chopper states. The
       same deck run by hand gave another trajectory and no error.
     - With the trapezoidal method a step across phi2's falling edge
       dragged the divider's master latch (chm) down with P2I, so the
       slave kept its state and the chopper missed a toggle. The latch
       holds its state in that transition by construction, so the flip is
       numerical, and it follows the small differences between two runs
       of the same deck.
     - The offset deck integrates with gear. Seeds 1 to 3 at ff_cold then
       toggled on every cycle, at 13.5 s for the deck against about 11 s.
       The whole-modulator run still uses the trapezoidal method, and its
       runs save no chopper clock, so a missed toggle there would show
       only through its figures.
     - model_sndr at ff_cold, seeds 1 to 3
   * - The planted Cs1 unit at a tenth of its area left the dynamic range
       at 92.9 dB (95.5 dB without it).
     - At -60 dBFS the loop's output moves over a few levels, so the
       unit's error adds little in band. The full 5-level swing at -6 dBFS
       turns the short unit into distortion.
     - The fault is aimed at the SNDR row, which reads 37.8 dB with it and
       90.2 dB without it at tt.
     - model_dr and model_sndr at tt on a patched copy
   * - The CI run of commit 58897f8 ended in an error: the calib run of
       ss_cold seed 14 stopped in its characterisation, so
       offset_trimmed_mc had 19 values of 20.
     - ota2's bandwidth was first read from the closed int2 loop's -3 dB
       point, which has a capacitive floor near 0.8 above 50 MHz, and
       then from the unity crossing of ota2's gain read at its pins,
       which turns up again above 40 MHz. With this seed the gain fell
       only to 1.09 before turning up.
     - The bandwidth is the gain-bandwidth product, the median of
       |A| f where |A| lies between 10 and 100 (82 to 83 MHz for ota2 and
       24.3 to 24.5 MHz for ota1 with seeds 13 and 14). The 20 seeds then
       gave 0 to 144.96 uV.
     - CI of 58897f8, calib at ss_cold, 20 seeds, on commit 6c038c9

11 Repairs of the drawn core, the clocks, the comparators and the model
========================================================================

The failures below were met while the ota1 core was revised and drawn a
second time, the clock and comparator benches were put on their real
loads, the model took its trim levels and noise terms from the circuit,
and the transistor runs were made cheaper. Runs are `signoff sim` of the
named bench unless the row says otherwise. The open-loop deck holds ota1
alone at a given differential output by a servo through 1 GH.

.. list-table::
   :header-rows: 1
   :widths: 22 30 30 18

   * - Failure
     - Cause
     - Fix
     - Run
   * - ota1 gain 58.0 dB at ss_hot and 57.0 dB at ff, 85 C, 1.6 V at
       0.5 V differential output, against 65.4 and 63.7 dB at balance
     - At the swing edge the PMOS cascode on the high output had 0.18 V
       across it (VDSAT 0.13 V, gm/gds 9.6) and the NMOS cascode on the
       low output 0.17 V (gm/gds 27).
     - Attempt 1: PMOS cascodes doubled to sixteen fingers a side and
       NMOS cascodes to eight, 59.3 dB at ss_hot, because the wider
       replicas raised the fold nodes and the loads' VSD and the cascodes
       kept no more headroom. Attempt 2: sinks 2.25 um wide, loads 7.5 um,
       wider triode references, 62.6 dB at ss_hot and 61.4 dB at the hot
       crossing. Attempt 3, kept: sinks of the same ratio at L = 6 um for
       their output resistance, NMOS cascodes at L = 1 um, PMOS cascodes
       at L = 1.5 um, loads in 3.75 um fingers. 62.95 dB at ss_hot on the
       schematic, 62.79 dB extracted, and noise_ota1 93.8 uV^2 at ss_hot
       against 79.0 uV^2 before.
     - open-loop deck at each corner and crossing; stab_ota1 and
       noise_ota1 at every corner, extracted
   * - The redrawn core read -246.7 uV of untrimmed offset at tt, against
       -83.7 uV for the first drawing
     - The clock nets coupled unequally into the mirrored nets: GA to
       CHBN 0.16 fF against GB to CHBN 0.49 fF, from a chopper inverter
       drawn between the input chopper's halves, and tracks that ran to a
       trunk on one side only. With every capacitance between a mirrored
       net and a clock set to the mean of its mirror pair the offset read
       +3.3 uV. With every other capacitance of the mirrored nets set so
       instead it read -250.6 uV, and with both -0.5 uV.
     - Every net but the pairs takes a trunk on both sides, the clocks
       below a VSS shield, the pairs whose halves stay apart share one
       track, those that cross the axis nest between two shields, and
       rows with nets crossing the axis hold no unpaired device. The
       chopper inverters moved to the bias rows. +5.2 uV at tt, and no
       clock capacitance of a mirrored net differs from its mirror's by
       more than 0.001 fF.
     - trimdac at tt on the extraction and on copies of it with the
       capacitances set to their pair means
   * - The trim sweep at ss_cold on the redrawn core stopped: the chopper
       did not toggle between the reads of code 14
     - A trapezoidal step of 3 ns across the rise of the slave latch's
       phase let Newton's method settle the latch in its other state; the
       solution rang from step to step. Gear on the same deck also showed
       a 1.7 ns glitch of the slave, which the next phase put right.
     - The sweep integrates with gear. It reads steps of 257.1 to 260.1 uV
       at ff_cold and 298.1 to 299.5 uV at ss_cold, where trap read 151 to
       328 uV at ff_cold on the first drawing.
     - trimdac at ss_cold and ff_cold, the same deck rerun by hand
   * - The phases bench judged only the gap at phi1's fall. The gap at
       its rise read 14.06 ns at ff_cold with the old load, against 20 ns.
     - The bench compared phi2's third fall with phi1's fourth rise, a
       cycle later.
     - Both gaps are measured within one cycle.
     - phases at every corner
   * - clock_nonoverlap 13.2 ns at ff_cold on the counted load
     - The 2 pF load had flattered the weak rising edges, and the
       non-overlap inverter switches below half the supply.
     - Non-overlap resistor from 68 to 118 kohm. 22.24 ns at ff_cold, and
       phi2 stays high for 418.2 ns at ss_cold, where int1 settles in
       195.2 ns.
     - phases and settle at every corner
   * - cmp_threshold on the real summer: the summer's common mode was
       still 0.95 V ten cycles into the run
     - The switched-capacitor common-mode loop starts from the rail.
     - A servo sets it for the first nanosecond, as in settle.
     - cmp_threshold at tt
   * - cmp_threshold: a held set-reset latch flipped with both inputs idle
       under step caps of 5 and 10 ns, and w at the strobe moved with the
       step size at ff_cold
     - Long trapezoidal steps across latch nodes of a few fF, and w still
       moving after phi1 fell.
     - Steps capped at 2 ns, and breakpoints every 0.5 ns from 488.5 ns
       after each rising clock edge.
     - cmp_threshold at the crossings
   * - cmp_errors 1 at ff_cold and at the hot crossing on the real summer
     - The summer's input switches opened as phi1 fell and moved w by 1.5
       (ss_cold) to 4.5% (ff_cold) of itself in the 6 ns before LAT.
     - The summer keeps its inputs on the capacitors until phi2 rises and
       takes them back once P2D has fallen, with the bottom plates on VCM
       from P2D's rise to phi2's fall. w then moves by 0.23% of itself,
       and every decision at the four corners and the hot crossing was
       right.
     - cmp_threshold at every corner and at ff, 85 C, 1.6 V
   * - Whole-modulator runs: 0 to 15 latch decisions a run against the
       sign of the preamplifier at the strobe
     - Not the step size: a cut at tt and -0.25 FS kept 5 of 6 with steps
       30 times finer. Not kickback: w moved at most 2.4 mV in the 0.5 ns
       after LAT. Each wrong decision changes the output against the
       preamplifier, which points to a memory of the previous decision of
       4 to 5 mV at w.
     - See the comparator's rows below.
     - cuts of the whole-modulator deck, 97 cycles at tt
   * - The comparator's set-reset latch remembered the last decision
     - The latch nodes XA and XB drove nand2 gates, whose stacked
       transistor kept an inner node charged by the last decision; its
       discharge at the next strobe held that side back against up to
       14 mV at the preamplifier's output.
     - Each latch node drives one inverter and nothing else, so its load
       is the same after either decision; set and reset are nor gates of
       plain devices gated by the strobe. cmp_errors 0 at the four
       corners and at the four crossings.
     - cmp_threshold at tt, ss_cold, ss_hot, ff_cold and at the crossings
       (signoff/crossings.toml); dcmean at tt, -0.25 and +0.35 FS
   * - The held set-reset pair of kit cells flipped within one time step
       of 2 to 10 ns with both inputs idle, at ff_cold
     - The kit's cell netlists give their drains no junction, so the
       held nodes carried only gate capacitance of a few fF.
     - Gates of plain devices with their diffusion, and a 25 fF MIM
       capacitor on each held node. With step caps of 3, 5, 7 and 10 ns
       no output flipped and no decision was wrong at any corner.
     - cmp_threshold deck at tt, ss_cold, ss_hot and ff_cold with each
       of those step caps, run by hand
   * - The model's trim levels differed from the trim sweep by up to
       118 uV at ff_cold
     - The sweep's trapezoidal integration moved single codes by up to
       about 120 uV between time-step sequences, and on the first drawing
       the chopped integrator lost 1.6 to 1.9% of x1 at each toggle at
       ff_cold, which the sweep reads through.
     - The offset deck reads codes 31, 0, 0, 31 and 31 after a reset and
       fits the leak, the trim reference and the offset of each chopper
       state; the bit ratios come from the capacitor deck. The model
       takes the leak (chop_leak). On the redrawn core the fit reads 0.86%
       at ff_cold on the nominal seed, and the levels lie 4.2 to 14.7 uV
       from the gear sweep (verification document, section 7).
     - trimdac with trap and gear, and the offset deck, at ff_cold
   * - Eight single-bit reads gave bit weights up to 13 uV off
     - No redundancy, and the first integration after the reset read up
       to 13 uV off the others.
     - Both ends read on transistors, the first integration left out.
     - offset deck variants at ff_cold
   * - gminsteps = 5 halved the loops deck's iterations but found a false
       operating point (ota1 gain 1.3) at 7 of 20 seeds at ff_cold
     - A gmin ramp too short for the held loops.
     - Withdrawn.
     - calib at ff_cold, 20 seeds
   * - trtol = 20 in the offset deck moved the chopper-state offsets by 50
       to 70 uV, and trtol = 40 removed the leak
     - Unconverged integration.
     - The default is kept.
     - offset deck variants at ff_cold
   * - The whole-modulator run stopped on the strobe deck's include
     - The strobe deck gained the clock load as a relative include, which
       dcmean.py copied without resolving.
     - The strobe deck is flattened like the main deck.
     - dcmean at tt, -0.25 FS
   * - The chopper divider toggled twice in cycle 24 of a whole-modulator
       run at tt and +0.75 FS
     - A trapezoidal step of 7.4 ns across phi2's rise, which the new
       non-overlap puts 44.5 ns after the falling clock edge at tt.
     - Attempt 1: 0.5 ns steps held through both edges, no miss but 56%
       more time points. Attempt 2: one breakpoint 3 ns ahead of the rise
       of phi2 and of phi1; the divider still missed at P2D's rise.
       Attempt 3: 45 fF MIM capacitors on the divider's four latch nodes
       alone; a miss at P2D's rise remained. Kept: the capacitors, and the
       strobe deck measures the rise of LAT, phi2, P2D, phi1 and P1D, with
       a breakpoint 3 ns ahead of each in the whole-modulator deck. No
       miss in five runs.
     - dcmean at tt, -0.25, +0.35 and +0.75 FS, and at ff_cold, -0.5,
       +0.35 and +0.5 FS
   * - bypass = 1 moved start-up from 18 to 16 cycles at ff_cold and
       +0.5 FS
     - Bypass skips device evaluations whose bias moved little, which
       changes the trajectory.
     - Not used. Nine other runs agreed within the resolution.
     - dcmean with and without bypass at tt, ss_hot and ff_cold
   * - Runs of a signoff run folder by hand differed from signoff's
     - Without SPICE_USERINIT_DIR pointing at the run's spice folder,
       ngspice ran on two threads and without the signoff's behaviour
       settings (ngbehavior=hsa).
     - Runs by hand set it.
     - dcmean and cmp_threshold reruns
   * - model_sndr stopped at tt sample 3 and ff_cold sample 10: the trim
       fit read x1's growth through a toggle above one
     - The offset deck's reads of x1 across a toggle carry the solver's
       noise of a few uV, which on the redrawn core, whose leak is below
       1%, put the fitted growth at 1.013 and 1.019 on those seeds.
     - A growth between 1 and 1.05 is held at one (no leak) and the fit
       is made again; outside 0.5 to 1.05 the fit still fails.
     - model_sndr at tt sample 3 and ff_cold sample 10; tests of the fit
   * - CI above its CPU budget: 20 whole-modulator runs of 373 to 684 s
     - The runs' Newton iterations, twice as many at ff_cold.
     - Attempt 1: parallel fingers merged, 1109 MOSFETs to 758 in each
       run, no change of the 128-cycle means. Attempt 2: bypass, rejected
       (row above). Attempt 3: a strobe window of coarser steps around
       LAT, 15% fewer iterations but more strobe errors and eleven slips
       at ff_cold against two; rejected. ci_time stays pending.
     - dcmean at every corner; CI runs
   * - The planted fault of a Cs1 unit a tenth short was not caught: 32 of
       40 model_sndr runs stopped in the characterisation (CI run of
       commit 6d7e199)
     - The offset deck held the DAC at one pattern of y = 0, so the short
       unit moved x1 by 0.12 V a cycle, and the fit of five reads put x1's
       growth through a toggle at 1.379.
     - The deck alternates the two patterns of y = 0 with the chopper
       state, so an imbalance of the units goes into the difference of
       the state offsets and not into the untrimmed offset, and a growth
       above one is held at one whatever its size (the reads under the
       fault gave 1.136). Under the fault model_sndr then read 29.84 dB
       at ff_cold, and model_dr 91.62 dB at tt. Without it the levels
       moved by at most 1.2 uV and the untrimmed offset by 15 to 20 uV.
     - model_sndr at ff_cold, two seeds, and model_dr at tt, on a copy
       with the fault; model_dr at tt and ff_cold without it
