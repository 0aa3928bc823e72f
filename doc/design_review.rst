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
