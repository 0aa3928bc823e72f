Design review
=============

The plan was reviewed twice before design work, by reading it against the requirements and
working cases by hand. Nothing was simulated in either review. Each finding below has its
failing case, its severity, the fix taken into the design and the bench or row that covers it.
The last column says whether that bench has been run on the current circuits, and where.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A CMOS transmission gate near mid-rail is off at ss, 1.08 V, -40 C (Vtn + Vtp cold with
       body effect exceeds the supply), so the front end lags and the feedback switch adds a
       15 ns pole.
     - Blocks settling, ramp at ss, SNDR
     - Every switch that passes a signal or residue is artpipe_bootsw (NMOS gate bootstrapped,
       PMOS in parallel). Reference switches are single devices at VREFP (PMOS) and VREFN
       (NMOS), and D = 0 splits each Cs into halves taken to opposite references.
     - sampler bench at every corner and temperature; mdac_step with D = 0 at ss. Run: overdrive
       375.6 mV or more, tracking 32.3 ps or less; at ss, -40 C the worst settling error of the
       three cases, D = 0 among them, is 0.003 mV.
   * - R2
     - With VCM at 0.60 V the pair's PMOS half has no headroom at ss, 1.08 V, so cancellation
       spreads by about 1.9 between corners.
     - Blocks dc_gain or no_latch
     - VCM is 0.50 V (references 0.75 V and 0.25 V). Both halves of the pair are starved by
       matched mirrors of the second-stage bias.
     - opamp_ac headroom print and cancel_pct at ss, -40 C and ff, 125 C. Run: headroom 21.3 mV
       at ss, -40 C (bias cascode), cancellation 37.1% to 75.0%; both stand open.
   * - R3
     - A closed-loop settling run passes even when the pair latches the op-amp, because the
       right-half-plane pole moves far below the loop bandwidth.
     - The no-latch requirement went unchecked
     - The net differential output conductance (gout_us) is held positive at every corner,
       temperature and over 30 mismatch samples at both temperature ends.
     - rows no_latch and no_latch_mismatch (opamp_ac). Run: gout_us is positive at every corner and
       temperature (14.3 uS least) and in all 180 mismatch samples (5.5 uS least, at ff, -40 C,
       where one sample cancels 90.1%, just over the plan's 90% budget).
   * - R4
     - At 60 dB and beta = 0.43 the finite-gain error alone is 0.23%, above the 0.2% stage-1
       budget, and the pair's boost fades at +/-0.125 V per side.
     - Blocks INL
     - The core alone must give 62 dB at 0 and +/-0.125 V per side at every corner.
     - opamp_ac core_gain_db, project row core_gain. Run: 62.1 dB (ss, 125 C) to 76.7 dB.
   * - R5
     - While the stage samples nothing closes the op-amp loop, so offset rails the outputs and
       latches the pair before every amplify phase.
     - Costs settling margin at ss
     - The capacitor DAC shorts OUTP to OUTN while the stage samples.
     - mdac_step, each amplify phase after a full sampling phase. Run: settling error 0.08 mV
       or less at every corner and temperature. The worst-offset mismatch sample was not run.
   * - R6
     - Capturing all 15 decision bits on one edge reads the even stages in reset (code 127 for
       153 at Vd = +0.100 V).
     - Blocks ramp and sine
     - Odd stages and the flash are captured at the end of p2, even stages at the end of p1,
       and stages 1 to 6 are delayed by 3, 2.5, 2, 1.5, 1 and 0.5 cycles.
     - RTL bench (bits driven only in their hold phase, with 100 mV comparator offsets); ramp.
       Run: 398 codes, no mismatch, in make test; the ramp bench gives
       1 LSB worst error at tt, ss and ff.
   * - R7
     - Taking the bench CLK edge as the sampling instant reads as 4 to 6 LSB of error on the
       near-Nyquist input.
     - Costs the sine row
     - The ideal code is taken where the bootstrapped gate of stage 1's top-plate switches falls
       through the middle of its swing, measured in the run.
     - codes.tcl and its tcltest cases; sine. Run: the tcltest cases in make test; the sine
       bench gives 1 LSB worst error at tt, with the instant taken at stage 1's top-plate switch gate.
   * - R8
     - A converter run of about 1,300 devices may take 12 to 35 CPU minutes, against a 30-minute
       default time-out.
     - Risks time-outs and a slow CI
     - 25 CPU minutes a run budgeted, only needed nodes saved. The converter benches allow 80
       minutes, not the planned 45, because a run takes about 55.
     - the timed tt ramp in the simulation benchmark note. Run: about 55 CPU minutes for
       the tt ramp against the 25-minute budget; this stands open.
   * - R9
     - kT/C noise on 300 fF per side was understated as 0.1 mV.
     - Minor
     - 166 uV rms differential at 27 C and 192 uV at 125 C; the model is to compute it per corner.
     - model noise estimate. Not run: the model is not built yet.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - An inverter pair that carries no current passes dc_gain and no_latch, because the core
       alone is budgeted above 60 dB and gout_us has no lower bound. The starved stack of NMOS,
       PMOS and two mirrors is most at risk at ss, 1.08 V, -40 C.
     - The pair's purpose goes unchecked
     - opamp_ac measures the output conductance with and without the pair. A project row holds
       the cancellation above 50% at every corner and temperature, and below 90%.
     - project row pair_cancel (opamp_ac.cancel_pct). Run: met at tt, -40 C and 27 C and at ff,
       -40 C and 27 C, open at the other five points (37.1% at ss, 125 C).
   * - S2
     - Gain and headroom were budgeted only to +/-0.125 V per side, while a full-scale input puts
       the first op-amp's outputs at 0.26 V and 0.74 V, where an output device may leave
       saturation.
     - Appears late, as INL
     - The core gain is held at 56 dB or more at +/-0.25 V per side. Stage errors sum to about
       half the stage-1 relative error at full scale, and 56 dB with beta = 0.45 keeps that
       under 0.5 LSB.
     - project row core_gain_swing (opamp_ac.core_gain_swing_db); headroom_swing_mv print. Run:
       62.2 dB or more where the bench settled; at ss, 125 C its +0.25 V point did not settle.

Review of the first cut
-----------------------

The first cut was read and partly rerun against the revised plan. Runs named "CI run" below
are the clean-clone .ci/run of commit d762938, whose sign-off simulates the drawn cells from
their extracted layouts; "sim" runs are signoff sim on the same circuits.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R10
     - The weak-inversion pair's gm falls as 1/T while the core's output conductance stays
       flat, so cancellation spans 37% to 75%.
     - Blocks the defining requirement
     - Both halves of the pair are starved from a PTAT reference in the bias block (rppd
       resistor, 1:4 weak-inversion pair), through tails of four times the first cut's area,
       and the resistor centres the spread in the window.
     - pair_cancel at nine points and pair_cancel_mismatch over 30 samples at both temperature
       ends. CI run of d762938: pair_cancel 55.8% to 88.2% at the nine points; pair_cancel_mismatch
       50.9% to 92.9% over the 180 samples. Those hot figures were read 0.17 V below the output
       level (design failures note, Level servo lost at 125 C), and with the level right the pair
       latched at ff, 125 C (111%). The tails now take 43% PTAT and 57% IREF current at 27 C
       (design failures note, Cancellation centred on the PTAT current). CI run of aa07e4f:
       pair_cancel 53.6% to 81.4% at the nine points; 179 of the 180 samples give 51.6% to 86.6%,
       and sample 3 at ff, -40 C gave no value because its operating point was found by a
       transient op in a wrong state. With the servo at gain 1000 on the 1.1 Gohm path, the CI
       run of 692820b gave no value in five samples. With the differential servo at gain 1
       (commit 56fd9b5; design failures note, Level servo lost at 125 C), signoff sim of opamp_ac
       at the nine points with the 180 samples (outside CI) gives pair_cancel 53.6% to 81.4% and
       pair_cancel_mismatch 51.5% to 86.6% over all 180 samples. CI run of ab9137e, with the
       bias block's start-up kick: pair_cancel 53.6% to 82.6% at the nine points and
       pair_cancel_mismatch 51.8% to 87.7% over the 180 samples (met); the kick's leakage at ff,
       125 C raised the top of both (design failures note, Slow bias start-up at ss, -40 C). With
       the kick device stacked, signoff sim of opamp_ac at ff, 125 C gives 82.2% (outside CI).
       CI run of 507fe4c: pair_cancel 53.6% to 82.2% at the nine points and
       pair_cancel_mismatch 51.2% to 85.1% over the 180 samples (met).
   * - R11
     - The PTAT cell can rest at zero current, and no row would see a dead pair.
     - The pair could be dead in silicon
     - A start-up device opens the PMOS mirror while the reference gate sits at VSS, and a
       detector turns it off at the operating point.
     - startup prints pair_tail_ua (locked row pair_startup); bias_startup ramps the supply in
       0.1 us and 100 us. Run: pair_tail_ua 1.66 uA or more at the nine points; bias_startup 1.83 uA or more after both ramps at the nine points.
   * - R12
     - The startup row ran on stand-in switches, and the output common mode missed at ff, 125 C.
     - The locked row does not show the product
     - startup runs the product's stage (sampler, capacitor DAC, OTA, pair, CMFB, comparators,
       clock generator, bias) with the next stage as load, from a 0.1 us ramp. The CMFB takes a
       replica of the folding nodes as its reference.
     - startup at nine points. CI run: 3.8 mV to 79.0 mV, missed at tt, 125 C and at ff. The
       replica was then rebuilt with every device at its own drain voltage and an amplifier
       on VCMR (design failures note, Output common mode hot at ff). Sim on commit fbf7c6c,
       op-amp cells extracted: 0.40 mV to 12.2 mV at the nine points (met), 8.4 mV at the
       crossed ff_wcs corner. With the amplifier at 20 uA, the OTA of commit b1ee0e9 and the
       replica trimmed for the CMFB switches' charge, the CI run of aa07e4f gives 0.12 mV to
       16.8 mV at the nine points (met), and pair_tail_ua 1.72 uA or more. CI run of 507fe4c: 0.04 mV
       to 17.8 mV (met), pair_tail_ua 1.72 uA or more.
   * - R13
     - opamp_ac's DC servo railed in 2 of 180 samples and at ss, 125 C, and a run cost 45 s.
     - no_latch_mismatch could not pass
     - The servo drives the inputs at most 0.1 V apart, and the level sweeps and headroom prints
       moved to opamp_levels and opamp_headroom.
     - no_latch_mismatch with 180 values; opamp_levels at nine points. Run: no_latch_mismatch has 180 values, 3.7 uS the least; opamp_levels gives a value at every level at the nine points. The servo later railed or gave no value in 1 to 5 of the 180 samples (CI runs of aa07e4f and 692820b); with the differential servo at gain 1 (commit 56fd9b5), signoff sim at the nine points with the 180 samples (outside CI) gives 180 values, 6.02 uS the least (ff, 125 C, sample 9), every operating point by gmin stepping. CI run of ab9137e: 180 values, 5.54 uS the least (ff, 125 C, sample 9); CI run of 507fe4c: 180 values, 7.00 uS the least (ff, 125 C, sample 3). opamp_ac took 38 CPU seconds against the 20-second budget, and with the OTA of commit b1ee0e9 it takes 47 to 73 seconds extracted (open).
   * - R14
     - The model's stage-transfer sweep has no DC path.
     - Model rows could not run
     - Resistors across Cs and Cf in the model bench.
     - Not run: the model is not built yet.
   * - R15
     - The first stage rails while its stage samples, and p2 kicks the summing node twice.
     - Settling margin on mismatch and after extraction
     - Settling on the worst-offset mismatch sample at ss, -40 C and 125 C, extracted, with 5
       times margin; the feedback switch no later than the reference switches.
     - Ten mismatch samples at ss, -40 C and 125 C on the whole extracted stage (signoff sim of a
       ten-sample copy of the analog configuration, outside CI, now make settling-mc): 0.50 mV
       worst on commit d762938 and 0.4948 mV (ss, 125 C, sample 9) on the circuits of commit
       c998a44, four times under the row against the five the plan asks. On the circuits of
       commit 54394ad with the stacked kick pair, nine samples at ss, 125 C give 0.6717 mV worst
       (sample 9) and the run without mismatch 0.234 mV: after the main settling the residue
       rings slowly, with a period near 16 ns, and mismatch enlarges the ring (same make
       settling-mc configuration, ss, 125 C only, outside CI). The PMOS cascode gate VBPC rang; with
       1 pF from VBPC to VDDA (commit 97a8040; design failures note, Slow ring on the PMOS cascode
       gates), make settling-mc gives 0.3138 mV worst (ss, 125 C, sample 2) and 0.0821 mV at ss,
       -40 C, 6.4 times under the row (met, outside CI). CI run of 507fe4c: 0.3375 mV or less at the
       nine points with the op-amp extracted (tt, 125 C), 0.2951 mV or less on the drawn stage. The switch order is not
       changed (open): the feedback switches and the reference gates share the drawn capacitor
       DAC's p2, so an earlier feedback switch needs a delay cell inside that cell and a redrawn
       layout, and with the ring gone the row holds six times over on mismatch.
   * - R16
     - A converter run costs 51 to 55 CPU minutes and CI took 67.5 minutes.
     - CI over its 60-minute plan
     - Converter benches listed first; profiling and cuts.
     - The sign-off orders its runs by the rows, whose locked order puts the converter rows
       after the op-amp mismatch runs. CI run: the converter runs started 23 minutes in and took
       66 CPU minutes each, with the op-amp's cells extracted. Profiling showed that the XSPICE
       bridges had cut trtol to 1 for the whole circuit; with trtol 7 and the KLU solver a
       64-point ramp takes 33.3 CPU minutes at tt and 32.8 at ss with the same error and power
       (sim, simulation benchmark note), still a third over the 25-minute budget after three
       recorded cuts (open). CI run of 507fe4c: 74 minutes of wall time, the converter runs
       started 36 minutes in and took 35 to 36 minutes side by side.
   * - R17
     - An unresolved comparator keeps the previous sample's decision.
     - A wrong code near a threshold at ss
     - Show a late decision's effect, or read an unresolved comparator as D = 0.
     - A stage run at ss, -40 C with its own comparators (benches/late_decision.sp, make late),
       after a D = 0 sample. Sim on the comparator of this change: with the input at +Vref/4 +
       0.1 mV the comparator decided D = 0 in 0.66 ns, residue error 0.012 mV at 13 ns. The
       comparator's trip in the stage lies between 126.9 mV and 127.1 mV; at 126.9 mV it decided
       D = 0 in 0.80 ns and at 127.1 mV D = +1 in 0.87 ns, 28 ps after p2 rose, with residue
       errors of 0.012 mV and 0.005 mV at 13 ns. The first comparator decided 1.26 ns after the
       strobe at 127.8 mV, 0.41 ns into the amplify phase, with 0.018 mV. A late decision costs
       no settling, so the unresolved-as-D = 0 latch was not built.
   * - R18
     - The headroom row was held at ss, -40 C only, and the bias cascode is in triode at tt.
     - A device out of saturation in the typical part
     - The headroom row holds at every corner and temperature.
     - opamp_headroom at nine points, with --schematic. CI run of d762938: -139.7 mV worst
       (bias XM10, ff, 125 C). Sim on commit b1ee0e9: -162.2 mV worst (bias XM40, ff, 125 C),
       the OTA's own devices 15.6 mV or more, short at every point (open; design failures note,
       Headroom), after three recorded attempts. It cannot run on the extracted op-amp cells,
       because extraction renumbers the devices; there the bench now names the probes that found
       nothing and stops with an error, where it printed 10000 mV before.
   * - R19
     - make typ ran two 55-minute simulations one after the other, in silence.
     - The first command a user runs
     - make typ runs ramp and sine side by side and prints the table; the README gives each
       target's time.
     - The README. Not timed in this form.
   * - R20
     - make mc ignored SEED.
     - A promise the README did not keep
     - make mc passes SEED to signoff sim.
     - sim at tt, 27 C with two samples: seed 1 gave gout_us 12.76 to 15.26, seed 2 gave 13.10
       to 14.11.
