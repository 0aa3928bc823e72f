Design review
=============

The plan was reviewed before design work, and again after the first cut and after the drawn
core, by working concrete cases through it. Each finding below gives the failing case, its
severity, the fix taken into the design, the row or bench that covers it, and the latest run
that shows it. Earlier runs and the path to each fix are kept in the design failures note and
the simulation benchmark note.

Runs named "CI run" are the clean-clone .ci/run of the commit named, whose converter
configuration simulates the op-amp's cells from their merged extraction and every other cell from
its schematic, and whose analog configuration simulates the whole drawn stage extracted. "Sim"
runs are signoff sim outside CI.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 10 26 14 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Latest run
   * - R1
     - A CMOS transmission gate near mid-rail is off at ss, 1.08 V, -40 C, so the front end lags
       and the feedback switch adds a 15 ns pole.
     - Blocks settling, ramp at ss, SNDR
     - Every signal or residue switch is artpipe_bootsw. Reference switches are single devices
       at VREFP and VREFN, and D = 0 splits each Cs between the two references.
     - sampler_overdrive, sampler_tracking, settling with D = 0
     - CI run of 8ba0023: overdrive 391.0 mV or more, tracking 30.4 ps or less; settling
       0.130 mV worst at ss.
   * - R2
     - With VCM at 0.60 V the pair's PMOS half has no headroom at ss, 1.08 V.
     - Blocks dc_gain or no_latch
     - VCM is 0.50 V and both halves of the pair are starved by matched mirrors.
     - pair_cancel
     - CI run of 8ba0023: 53.6% to 81.3% at the nine points.
   * - R3
     - A closed-loop settling run passes even when the pair latches the op-amp.
     - The no-latch requirement went unchecked
     - The net differential output conductance is held positive at every corner, temperature
       and 30 mismatch samples at both temperature ends.
     - no_latch, no_latch_mismatch
     - CI run of 8ba0023: 9.04 uS least at the nine points, 6.36 uS least over the 180
       samples.
   * - R4
     - At 60 dB the finite-gain error alone exceeds the 0.2% stage-1 budget, and the pair's
       boost fades at +/-0.125 V per side.
     - Blocks INL
     - The core alone must give 62 dB at 0 and +/-0.125 V per side.
     - core_gain
     - CI run of 8ba0023: 64.4 dB least.
   * - R5
     - While the stage samples nothing closes the op-amp loop, so offset rails the outputs.
     - Costs settling margin at ss
     - The capacitor DAC shorts OUTP to OUTN while the stage samples, and now until its
       feedback switches have closed.
     - settling
     - CI run of 8ba0023: 0.130 mV worst at the nine points.
   * - R6
     - Capturing all 15 decision bits on one edge reads the even stages in reset.
     - Blocks ramp and sine
     - Odd stages and the flash are captured at the end of p2, even stages at the end of p1,
       with delays of 3 to 0.5 cycles.
     - RTL bench in make test; ramp
     - CI run of 8ba0023: RTL bench without a mismatch; ramp 1 LSB at tt, ss and ff.
   * - R7
     - Taking the bench CLK edge as the sampling instant reads as 4 to 6 LSB on the
       near-Nyquist input.
     - Costs the sine row
     - The ideal code is taken at the fall of stage 1's top-plate switch gate, measured in the
       run.
     - codes.tcl tcltest cases; sine_tt
     - CI run of 8ba0023: tcltest cases pass; sine 1 LSB at tt.
   * - R8
     - A converter run may take 12 to 35 CPU minutes against a 30-minute time-out.
     - Risks time-outs and a slow CI
     - 25 CPU minutes a run budgeted, only needed nodes saved.
     - run_time; the simulation benchmark note
     - CI run of 05a1efc: with gear integration the five transistor runs took 24.1 to 25.2
       minutes each, one thread each, eight runs side by side on 8 cores, and the ramp bench's
       model part 45 s more. The ramp at ss, 25.9 minutes in all, misses the budget
       (signoff/pending, run_time). With trapezoidal integration in the CI run of 8ba0023 they
       took 16 to 18 minutes.
   * - R9
     - kT/C noise on 300 fF per side was understated.
     - Minor
     - 166 uV rms differential at 27 C and 192 uV at 125 C, computed per corner by the model.
     - the model's noise estimate
     - CI run of 05a1efc: kT/C part 166.2 uV at tt, 27 C, 139.7 uV at ss, -40 C and 201.5 uV
       at ff, 125 C, within 382, 325 and 471 uV in all, added at every stage in the sndr and
       inl runs.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 10 26 14 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Latest run
   * - S1
     - An inverter pair that carries no current passes dc_gain and no_latch.
     - The pair's purpose goes unchecked
     - opamp_ac measures the output conductance with and without the pair, and a row holds the
       cancellation between 50% and 90%.
     - pair_cancel, pair_cancel_mismatch
     - CI run of 8ba0023: 53.6% to 81.3% at the nine points, 51.9% to 85.7% over the 180 samples.
   * - S2
     - Gain and headroom were budgeted only to +/-0.125 V per side, while full scale puts the
       first op-amp's outputs at 0.26 V and 0.74 V.
     - Appears late, as INL
     - The core gain is held at 56 dB or more at +/-0.25 V per side, and the headroom bench
       judges the core there.
     - core_gain_swing; headroom_250_core_mv
     - CI run of 8ba0023: 61.7 dB least; headroom at +/-0.25 V per side in the row R18 below.

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 10 26 14 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Latest run
   * - R10
     - The weak-inversion pair's gm falls as 1/T while the core's output conductance stays flat,
       so cancellation spans 37% to 75%.
     - Blocks the defining requirement
     - The pair's tails take 43% PTAT and 57% IREF current at 27 C, through mirrors of four
       times the first cut's area.
     - pair_cancel, pair_cancel_mismatch
     - CI run of 8ba0023: 53.6% to 81.3% at the nine points, 51.9% to 85.7% over the 180 samples.
   * - R11
     - The PTAT cell can rest at zero current, and no row would see a dead pair.
     - The pair could be dead in silicon
     - A start-up device opens the cell's PMOS mirror until the cell conducts.
     - pair_startup, bias_startup
     - CI run of 8ba0023: pair tails 1.69 uA or more; PTAT current 1.83 uA or more after
       both ramps.
   * - R12
     - The startup row ran on stand-in switches, and the output common mode missed at ff,
       125 C.
     - The locked row does not show the product
     - startup runs the product's stage from a 0.1 us ramp, and the CMFB takes a replica of the
       folding nodes, held by an amplifier, as its reference.
     - startup
     - CI run of 8ba0023: 17.4 mV at most.
   * - R13
     - opamp_ac's DC servo railed in 2 of 180 samples, and a run cost 45 s.
     - no_latch_mismatch could not pass
     - A differential servo at gain 1 and a level servo at gain 10 through 10 Mohm; level sweeps
       and headroom prints in their own benches.
     - no_latch_mismatch; the run time of opamp_ac
     - CI run of 05a1efc: 180 values; its 189 opamp_ac runs took 5 s to 19 s (12.0 s on
       average), within the 20-second budget. In the CI run of 8ba0023 two of them took 22 s
       and 24 s.
   * - R14
     - The model's stage-transfer sweep has no DC path.
     - Model rows could not run
     - Resistors across Cs and Cf in the model bench.
     - inl, sndr; the model bench on 30 ss mismatch samples
     - CI run of 05a1efc: every inl and sndr run converged (30 samples and three nominal runs).
       Sim of the model bench at ss with 30 samples: all 30 converged, INL 0.175 to 0.318 LSB.
   * - R15
     - The first stage rails while its stage samples, and p2 kicks the summing node twice.
     - Settling margin on mismatch and after extraction
     - The feedback switches close before the reference switches, and settling holds five
       times over on mismatch at ss.
     - make settling-mc
     - Sim on commit 9e96cf7: 0.3835 mV worst over ten samples at ss, -40 C and
       125 C on the drawn stage, 5.2 times under the row.
   * - R16
     - A converter run costs 51 to 55 CPU minutes and CI took 67.5 minutes.
     - CI over its 60-minute plan
     - Converter rows first in the locked file, trtol 7 and KLU; gear integration since a trapezoidal run stopped on a time step.
     - run_time; the CI wall time
     - CI run of 05a1efc: 37 minutes of wall time with the model, the flow and gear
       integration in the converter runs (24.4 minutes for 8ba0023 before them).
   * - R17
     - An unresolved comparator keeps the previous sample's decision.
     - A wrong code near a threshold at ss
     - A late decision's effect was shown instead: it costs no settling.
     - make late
     - Sim on the circuits of commit c998a44: with the input 0.1 mV either side of the trip
       the residue error is 0.012 mV and 0.005 mV at 13 ns. Not rerun on the present switches.
   * - R18
     - The headroom row was held at ss, -40 C only, and the bias cascode is in triode at tt.
     - A device out of saturation in the typical part
     - The headroom row holds at every corner and temperature; diodes are not counted, and the
       core is also judged at +/-0.25 V per side.
     - opamp_headroom (signoff/pending)
     - CI run of 8ba0023: -162.4 mV worst (bias XM40, ff, 125 C); missed after three
       recorded attempts.
   * - R19
     - make typ ran two simulations one after the other, in silence, and stopped without its
       table when signoff exited non-zero.
     - The first command a user runs
     - The two runs go side by side, and the table and the open items print whatever signoff's
       exit, which the target keeps.
     - the README
     - make typ with a configuration that cannot be read printed the open items and exited
       non-zero; the full target was not timed in this form.
   * - R20
     - make mc ignored SEED.
     - A promise the README did not keep
     - make mc passes SEED to signoff sim.
     - make mc
     - Sim at tt, 27 C with two samples on an earlier op-amp: seed 1 gave gout_us 12.76 to
       15.26, seed 2 gave 13.10 to 14.11. Not rerun.

Review of the drawn core
------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 10 26 14 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Latest run
   * - R21
     - At p2 the bootstrapped switches tie both outputs toward VSS (common mode 0.09 V at tt,
       125 C), the residue rings, and the settling figure read one instant of the ring.
     - The settling margin is about 3 times, not 26
     - The bootstrapped switch releases its bottom plate with ONB, before its gate rises; the
       reference switches close and the equalizer opens on p2late, after the feedback switches;
       the settling figure is the largest error from 13 ns to the end of the amplify phase.
     - settling on both configurations; mdac_step's cm_dip_mv and overshoot_mv
     - CI run of 8ba0023: 0.130 mV worst at the nine points and 0.190 mV on the drawn
       stage. Dip and overshoot before and after are in the design failures note.
   * - R22
     - mdac_step never steps from a residue of the opposite sign.
     - The worst recovery from sampling is untested
     - The amplify phase before each step ends at the opposite full-scale residue.
     - settling
     - CI run of 8ba0023, as R21.
   * - R23
     - mdac_step stepped while the bias and output common mode still moved.
     - Neither the settling figure nor the stage gain describes the steady part
     - The first step comes after 18 cycles; mdac_step prints the drift of VBPC, VPTP and the
       common mode over the window and each case's final residue against its ideal.
     - mdac_step with check = 1 (once, recorded)
     - Sim of commit 9e96cf7, nine points: VBPC moves 0.0033 mV or less over the 20 cycles,
       VPTP 0.049 mV and the common mode 0.192 mV (design failures note, Slow ring on the PMOS
       cascode gates).
   * - R24
     - The PTAT start-up does not act at 125 C; the cell creeps up on leakage.
     - The pair runs at 0.7 of its tail current in every 125 C stage run
     - The start-up is released at a fixed fraction of the cell's own current, and a kick of
       limited currents charges PPT, VPTC, VPTN and VPTP; the pair-tail references run at four
       (VPTN) and eight (VPTP) tails' current.
     - bias_startup_early
     - CI run of 8ba0023: 99.5% least at the nine points.
   * - R25
     - The reference amplifier that holds the CMFB reference has no stability row.
     - A feedback amplifier without a stability check
     - The replica control gate is the bias cell's own port VCMRS, joined to VCMR one level
       up; bias_loop breaks the loop there by double injection with six CMFB cells as load.
     - ref_loop_pm
     - CI run of 8ba0023: 53.4 degrees least at the nine points.
   * - R26
     - The headroom row's pending reason blamed the tool, but the cause is the bench's own
       probes and the design's margins.
     - A design miss read as a tool fault
     - The reason states the design miss. On the merged extraction the bench finds every
       device, so it now runs on the drawn op-amp cells.
     - opamp_headroom
     - As R18.
   * - R27
     - The OTA's rows are not mirror-symmetric (the CMC gate bus lies beside INN only).
     - Offset and common-mode coupling on the summing node
     - CMC devices at the row ends, buses in mirror order.
     - extracted per-net capacitance
     - Not run yet: the drawn core as one stage comes later.
   * - R28
     - The drawn stage's residue sits about 1 mV from the schematic's.
     - An unexplained offset in the drawn core
     - Attribute it with one extracted run and balance the coupling that dominates.
     - mdac_step's residue_err_mv figures
     - Not run yet.
   * - R29
     - The OTA's supply lines are 0.3 um wide with single vias, and the pair rows have no rings.
     - Electromigration and substrate noise
     - Straps of 1.5 um or more with via arrays, closed rings.
     - drc, lvs, the layout note
     - Not run yet.
   * - R30
     - The core is six drawn cells wired in SPICE with estimated loads.
     - The drawn core is not one MDAC stage
     - artpipe_core drawn as one layout and listed in both configurations.
     - drc, lvs and settling on artpipe_core; models_layout (signoff/pending)
     - Not run yet.
   * - R31
     - signoff started the converter runs 36 minutes into CI, after 186 opamp_ac runs on a
       finger-by-finger extraction.
     - CI wall time
     - The locked file lists the converter rows first, and the op-amp's cells are simulated
       from make pex's merged extraction.
     - the CI wall time; opamp_ac CPU
     - CI run of 8ba0023: 24.4 minutes of wall time, the converter runs starting at once;
       opamp_ac runs took 5 s to 24 s (11.6 s on average).
   * - R32
     - Three statements claimed more than their runs: every bootstrapped unit under 1.65 V (the
       feedback switches' XMNCOMP exceeds it), the VDDD current, the ramp and sine errors.
     - Misleading documents; unmeasured stress
     - Statements name their scope.
     - bootsw_stress
     - None; documents only.
