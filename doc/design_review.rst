.. ==========================================================================
.. design_review.rst  review findings and the runs that cover them
.. ==========================================================================

=====================
lodrift design review
=====================

1 Findings
==========

The architecture was reviewed before design work by reviewers who had only
the specification, the plan and the locked limits. Each finding below was
shown with a failing case, and the plan was fixed before any circuit was
drawn. Findings S1 and S2 come from a second reading of the plan. R9 to R15
come from a review of the first landed circuit, R16 to R20 from a second
reading of the plan as revised after them, and R21 to R28 from a review
of the drawn core, the model and the calibration bench.

.. list-table::
   :header-rows: 1
   :widths: 5 38 16 25 26

   * - No
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - ota2 is not chopped. After the integrator reset of a calibration
       window int2 integrates its offset 128 times, so a decision reads
       Vos2/63.5 as input offset. A 5 to 10 mV Vos2 at ss_cold moves the
       trimmed residual to 280 to 365 uV, and a model without an int2
       offset would pass a failing part.
     - blocks offset_trimmed and offset_trimmed_mc
     - ota2 pair sized for sigma(Vos2) of 1 mV or less. The model carries
       the offsets of ota2, sumamp and each comparator from block runs.
     - offset_ota2 over 20 fixed seeds of the kit's mismatch at ss_cold,
       its sigma held to 1 mV by the project row offset_ota2. The calib
       bench at every corner and over 20 seeds at ss_cold, whose runs also
       calibrate with Vos2 at +3 and -3 mV (diag_offset_vos2_plus_uv and
       diag_offset_vos2_minus_uv).
   * - R2
     - The bridge was excited from VDD, so its 0.65 mW landed in the
       supply power, which read 1.28 mW against 1.1 mW.
     - blocks power
     - The bridge has its own excitation source at the VDD voltage.
     - dcmean, row power at tt. Only the IP's VDD pin is measured.
   * - R3
     - Adjacent taps of a 16-segment ladder are 62.5 mV apart, so the trim
       LSB would be 1.25 mV against the 400 uV step limit.
     - blocks trim_step
     - The two segments next to VCM are split into five 12.5 mV pieces, so
       VT is 12.5 mV and the LSB 250 uV with 10 fF units.
     - trimdac, rows trim_step, trim_span and trim_monotonic at every
       corner.
   * - R4
     - At ss_hot with high caps the first integrator sees 2.18 pF, and a
       two-pole response at beta x GBW = 4.1 MHz needs 405 to 430 ns.
     - settling margin below zero
     - gm1 of at least 160 uS and 12 uA slew current a side at ss_hot.
     - settle, row settling at every corner on the extracted ota1 core,
       in both configurations.
   * - R5
     - ota1 stability was checked in the integration network only. In
       integrator reset beta is 1 and the margin falls to about 45 degrees.
     - blocks pm_ota1 in use
     - Each stability bench prints the worst margin over every network its
       amplifier meets.
     - stab_ota1, stab_ota2 and stab_sum at every corner.
   * - R6
     - An outer comparator built as a differential-difference pair steers
       fully at about 0.21 V at ss_cold, so it has no gain at its own
       0.375 V threshold.
     - blocks dc_transfer_tt and sndr
     - Each comparator subtracts its threshold by switched capacitors ahead
       of the gain.
     - cmp_threshold at each threshold +/-5 mV, project rows cmp_errors
       and cmp_delay at every corner, and dc_transfer_tt at +/-0.75 FS.
   * - R7
     - At 0.8 V and ss_cold the mid-rail switches have almost no overdrive
       (nfet_01v8_lvt near 0.65 V and pfet_01v8_lvt near 0.85 V threshold).
     - may block dc_mean at ss_cold
     - Mid-rail switches are transmission gates sized to settle 10 tau in
       468 ns at their lowest conductance over 0.3 to 1.3 V, bridge
       included.
     - switch, project row switch_settling at every corner, and the
       crossing runs of `make crossings`.
   * - R8
     - 28 whole-modulator runs of an unmeasured 8 minutes each did not fit
       the 30 minute CI aim.
     - misses the CI aim
     - startup is read from the dcmean runs, and the agreement row runs at
       +0.5 FS alone.
     - The CPU time of one whole-modulator run and of the whole CI run are
       measured. In the CI run of commit b9f080d a dcmean run on the
       schematic took 12.5 to 15 minutes of one core, over the 8 minute
       budget, and the dcmean runs dominated CI. This is still open and
       listed in signoff/pending.
   * - S1
     - The DC inputs at the corners (-0.5, 0, +0.5 FS) are exact output
       levels midway between thresholds. A loop left open by summer
       switches that do not conduct at ss_cold gives y = Q5(u) and a mean
       error near zero there, while 0.35 FS would read 0.5.
     - hides an open loop at the corners
     - An input away from every level and threshold (0.35 FS) runs at
       every corner under the same limits.
     - dcmean, project row dc_mean_offlevel at every corner, and
       model_agreement at 0.35 FS at every corner.
   * - S2
     - The settling row judges the schematic OTA, while the specification
       asks for the extracted one. Layout capacitance that lowers the
       bandwidth by 10% can move a 395 ns schematic figure to about 430 ns.
     - settling unproven after extraction
     - settle and stab_ota1 run on the extracted ota1 core in a
       configuration of kind analog, under the same limits, and the model
       takes its ota1 parameters from that netlist.
     - settle in signoff/ota1.toml on the extracted core at every corner.
       The model's characterisation includes ota1 from the same extracted
       netlist.
   * - R9
     - The trim bench read x1 once in phi1 and once in phi2, in opposite
       chopper states. A 1 mV offset planted in ota1's pair moved the
       smallest step to -3310 uV and the span to 1.84 mV.
     - trim rows untrue under mismatch
     - Both reads of a code fall at the end of phi1, two cycles apart, in
       one chopper state, with both integrations of opposite states
       between them.
     - tests/test_trim_pair_offset.py plants +1 and -1 mV in one side of
       ota1's pair in a copy and runs trimdac at tt. Every trim figure
       moved by less than 1 uV.
   * - R10
     - settle and the stability benches used a hand copy of the int1
       network with behavioural phase and DAC sources.
     - settling and pm rows judged another circuit
     - The benches place int1_net, ota1, int2, the summer, the ladder,
       the quantizer and clkgen from circuits/. settle has CLK through
       50 ohm with 2 ns edges and D through kit gates. The AC benches hold
       the phase pins at DC.
     - settle, stab_ota1, stab_ota2 and stab_sum at every corner
   * - R11
     - Fold sinks at gm/ID 9 and loads outside the chopper gave about
       1.5e-10 V^2 sampled thermal and 2.4e-11 V^2 unchopped flicker.
     - stretch DR left with 0.7 dB
     - Loads and PMOS cascodes inside a load chopper at the cascode
       sources, sinks at gm/ID about 6 (6.2 at tt), excess factor about 3.8.
     - noise_ota1 at every corner, project row noise_ota1
   * - R12
     - A whole-modulator run cost 744 s of one core, and CI 314
       CPU-minutes.
     - CI cannot land on a small machine
     - Levers of section 9 of the plan, measured one by one.
     - dcmean prints tran_points and mosfets. CPU per bench is in the
       verification document.
   * - R13
     - offset_ota2 came from typed-in mismatch coefficients.
     - figure not from a simulation
     - A fixed-seed mismatch run of ota2 in unity feedback.
     - offset_ota2, 20 samples at ss_cold, statistic sigma
   * - R14
     - The trim span was 3.593 mV at the low-cap crossings, 2.6% over its
       limit before mismatch.
     - trim_span may fail under mismatch
     - VT raised to 2/9 of a 62.5 mV ladder segment (13.9 mV), for a span
       of about 4.3 mV at tt.
     - trimdac at every corner, the crossing runs and trim_reach over 20
       seeds at ss_cold
   * - R15
     - The start of a whole-modulator run was decided by numerical noise.
     - figures not reproducible across solver settings
     - RST_INT is held high through the supply ramp and released at a
       clock edge, with one reset cycle before the window.
     - dcmean, figures compared before and after each solver change
   * - R16
     - stab_ota1 broke the common-mode loop between two halves of ota1,
       which do not exist in the extracted netlist.
     - blocked the extracted runs
     - ota1 has CMO and LG ports that int1 joins, and int1's network is
       the subcircuit int1_net.
     - stab_ota1 on the extracted core at every corner
   * - R17
     - An excess factor of 2.5 needs sinks at gm/ID 2 to 2.6, which costs
       int1 its negative swing at ss_cold.
     - noise repair unreachable as planned
     - Sinks at gm/ID about 6 and the ota1 line at 1.2e-10 V^2.
     - noise_ota1 at every corner, swing gain printed by stab_ota1
   * - R18
     - .noise runs with the choppers frozen, so an in-band integral
       cannot show the chopper's effect.
     - the planned noise row failed by construction
     - Three estimates from .noise, whose sum is held to the line.
     - noise_ota1 at every corner
   * - R19
     - The named levers gave at most 1.9 times, and CI would take about
       353 CPU-minutes.
     - CI cannot land on a small machine
     - Integration method and strobe window judged again once the reset
       pins the start. The set-reset latches behind the comparators are
       opened only by a short strobe, after which trtol = 20 holds every
       figure. The trapezoidal method and steps up to 50 ns are used with
       breakpoints that follow clkgen's delay chain and hold 0.1 ns steps
       through each latch decision, placed at the corner's LAT from a
       short clkgen run. The clock drivers' nfets are drawn as 0.65 um
       fingers, out of the kit's model bin that needs three times the
       Newton steps at ff_cold. ci_time stays pending at its measured
       figure while it is missed.
     - CPU table in the verification document, and diag_strobe_errors of
       dcmean, which checks each latch decision against its preamplifier
       outputs at the strobe
   * - R20
     - The plan compared ramp-weighted estimates, while the row names
       the 128-cycle DC mean. A model off by 0.6% FS passes the estimate
       while the plain means can differ by 1.38%.
     - the row would report another figure than it claims
     - model_diff_pct is the difference of the plain 128-cycle means of
       the transistors and the model from the same integrator reset. The
       difference of the ramp-weighted estimates is printed beside it as
       diag_ramp_diff_pct.
     - model_agreement, dcmean at +0.5 and +0.35 FS at every corner
   * - R21
     - The drawn ota1 routed each net on one track ordered by position,
       so mirrored nets differed (GA to TAIL 15.3 fF against GB to TAIL
       10.0 fF), and the untrimmed offset read -83.7 uV at tt without
       mismatch.
     - the systematic offset came from the layout
     - The core is drawn about a vertical axis. Mirrored devices stand in
       mirror image in one row, the pairs whose halves stay apart share a
       track, those that cross the axis nest between VSS shields, every
       other net has a trunk on both sides, and the clocks run below a
       shield, so no clock meets a pair or a held net. A run with the
       clock capacitances of the mirrored nets set to their pair means
       showed that those alone had carried the offset.
     - project row offset_systematic, trimdac at tt on the extracted core
       (at most 20 uV either way), and the mirror tests of the layout
       script
   * - R22
     - gain_ota1 judged the gain at balance only. At 0.5 V differential
       output the extracted core had 57.9 dB at ss_hot, because the
       cascodes fell to about 0.17 V across them.
     - a met row hid a miss at the swing edge
     - More headroom for the cascodes: sinks at L = 6 um, NMOS cascodes
       at L = 1 um, sixteen PMOS cascode fingers a side at L = 1.5 um,
       lower load and fold levels. The row reads the lower of the gain at
       balance and at 0.5 V, and the model takes the lower of the gains
       at +0.5 and -0.5 V.
     - stab_ota1 (gain_worst_db) at every corner on the extracted core,
       and the model's loops deck
   * - R23
     - phases loaded each phase with 2 pF, which flattered the weak
       rising edges. The bench also compared edges a cycle apart, so the
       gap at phi1's rise was never judged.
     - clock_nonoverlap met only by the bench's load
     - Each phase drives the counted switch gates and the extracted
       wiring of the modulator (benches/clock_load.spice, checked against
       the netlists by a test), both gaps are read within one cycle, and
       clkgen's non-overlap resistor was lengthened from 68 to 118 kohm.
     - phases at every corner, the whole-modulator strobe deck, and
       tests/test_clock_gates.py
   * - R24
     - cmp_threshold drove the quantizer from behavioural sources for the
       summer, and the whole-modulator runs recorded 0 to 15 decisions a
       run against the sign of the preamplifier.
     - ideal source between IP blocks, kickback not judged
     - The quantizer is driven by the real summer. The summer then showed
       that opening its inputs as phi1 fell moved w by up to 4.5% of
       itself before the strobe, so it now keeps them until phi2 rises.
       The strobe errors were neither kickback onto w (at most 2.4 mV in
       the 0.5 ns after LAT) nor the step size (5 of 6 kept with steps
       30 times finer), but a memory of the last decision in the gates
       the latch nodes drove. Each latch node now drives one inverter,
       and the held set-reset pair is of plain devices with 25 fF on each
       node (design failure log, section 11).
     - cmp_threshold on the real summer at every corner, and
       diag_strobe_errors of dcmean
   * - R25
     - The model's trim levels came from capacitances and VT and differed
       from the trim sweep by up to 118 uV at ff_cold.
     - offset_trimmed judged on another trim DAC
     - The trim reference, the chopped integrator's leak and the offsets
       of both chopper states are read on transistors at the bench's
       corner and seed, with the bit ratios from the capacitor deck. The
       sweep integrates with gear, whose reads repeat where the
       trapezoidal ones moved by up to 120 uV.
     - model levels against the trim sweep at ff_cold, code by code
       (verification document)
   * - R26
     - The calibration bench accepted S_HALF = 0, because its cases lay
       2 uV below a trim level or about 250 uV away and its margin was
       106 uV with noise on.
     - logic_bench could not see a wrong threshold
     - Two noiseless lanes whose margin is the window term and the
       offsets alone, and eleven cases 60 uV above or below a level.
     - planted fault tests/faults/zero_threshold.patch, caught by
       logic_bench
   * - R27
     - The model referred kT/C and ota1's white noise to the input through
       Cs1 alone and left out the fs/2 flicker term.
     - stretch DR overstated by about 1 dB
     - kT/C scaled by Ctop/Cs1 and the white term by its square, with Ctop
       read from the capacitor deck, and the fs/2 term added.
     - model_dr at every corner
   * - R28
     - CI used 251 CPU-minutes, which two cores cannot finish in 120
       minutes.
     - CI cannot land on a small machine
     - Parallel fingers merged into one instance with m and dummies on one
       net dropped in the whole-modulator and trim-sweep runs, which run
       without samples. The L = 0.15 um nfets of the choppers and of
       int1's network drawn as 0.65 um fingers. bypass was rejected on a
       start-up change at ff_cold. The CI run of commit 6d7e199 still
       took 400 CPU-minutes, so ci_time stays pending.
     - CPU per bench and of the whole CI in the verification document
