Design failures
===============

Each failure met while designing is kept here as a short note with its cause and its fix. The
figures come from block runs made while the cells were designed, with this project's benches or
scratch versions of them, at the typical corner unless stated. They are not from the sign-off
run that the README's results table names.

Op-amp
------

Common-mode loop of the wrong sign
   A passive switched-capacitor CMFB steering the first stage formed a positive loop through
   the common-source second stage. CMC now drives an NMOS into a PMOS diode that is mirrored
   into the folding nodes, which restores the sign (opamp_ac, cm_pm_deg).

Common-mode loop positive at low frequency
   The input common mode moved the current of a short tail device at Vds of about 0.2 V. The
   CMFB path was doubled and VCMI raised.

Cascode collapse when hot
   At ff, 125 C the NMOS sink and cascode no longer fitted under the second stage's Vgs, the
   core gain fell to 49 dB and the cascode compensation lost its phase margin (about 5 degrees,
   with peaking near 600 MHz). A narrower driver and a VBNC replica that tracks temperature
   fixed it.

Long tail unbalanced the folding nodes
   A 1 um tail moved CMC about 70 mV away from VBN. The tail went back to the unit length.

Common-mode latch-up at start-up
   VCMI came from a 10 uA replica on 1 pF. While it charged, the top plates sampled a low common
   mode, the NMOS input pair turned off, the outputs fell, and through Cf they pulled the input
   common mode lower still. Each p1e then drew VCMI down again, so the stage never left that
   state (mdac_step at tt gave a 0.9 mV residue where 500 mV was due). The VCMI replica now runs
   at 80 uA, and the same bench gives 499.9 mV.

Pair latched at ff, -40 C
   The first pair current cancelled 110% of the output conductance. The pair tail was cut to
   2.2 uA.

Cancellation spread over temperature
   The pair runs in weak inversion, so its transconductance falls roughly as 1/T while the
   core's output conductance stays flat. Cancellation spans 37% (ss, 125 C) to 75% (ff, -40 C),
   wider than the 50% to 90% window. A second attempt set the pair tail with a resistor, which
   held the pair's gm within about 5% and gave 52% to 82% in block runs, with 50.5% and 89.7%
   among five mismatch samples. It needed a PMOS-only pair, because the NMOS half and its tail
   have only about 100 mV at ss, 1.08 V, -40 C with the outputs at 0.375 V. A PMOS-only pair is
   no inverter pair and is not current-neutral, so that attempt was not taken into the design.
   The third attempt starves both halves from a PTAT reference (see PTAT starving bias below).

Output common mode hot at ff
   The CMFB took VBN as its reference, and mirror-ratio error between the folding-node currents
   left the output common mode 35 mV from VCM after start-up at ff, 125 C. The CMFB then took a
   quarter-scale replica of both folding nodes in the bias block as its reference (VCMR), which
   still sat 36 mV above the CMC level the OTA needs at ff, 125 C (4 mV at tt, -40 C and 9 mV at
   ss, -40 C), and startup gave 79.0 mV at ff, 125 C in the CI run of commit d762938. The
   replica's control device XM34 was a diode at 0.31 V while the OTA's XM11 works with its drain
   at 0.77 V, its XM33 saw 1.0 V against XM12's 0.43 V, and its controlled share was a plain
   diode, so the replica's folding node sat up to 0.3 V below the OTA's. Drain-induced current
   differences at L = 0.5 um then shift the level when hot. Moving the sink and cascode levels
   with VBNC changed the offset by less than 1 mV, and a PMOS cascode on XM33 by 3.5 mV. An NMOS
   source follower from XM34's drain to its gate moved the error the other way, from -11 mV to
   +24 mV over the nine points, because its Vgs does not follow the needed shift of 0.18 V to
   0.48 V.

   The fix gives every replica device its own drain voltage. The controlled share is a diode taken
   through a PMOS cascode copy of XM5 (so the replica's folding node sits at the OTA's level),
   XM33 is a diode as XM12 is, and a symmetrical OTA drives VCMR so that XM33's level equals the
   controlled share's gate. A 5T amplifier with NMOS inputs could not pull VCMR below its own tail
   node near 0.4 V. The first amplifier ran on 5 uA, and VCMR then needed 0.15 us to settle after
   the supply ramp, so the common mode was still moving during mdac_step's amplify phase and
   settling gave 16.7 mV at ss, -40 C (5.5 mV at the crossed ss_bcs corner). At 20 uA VCMR settles
   within 0.1 us, as the plain replica did. Across the nine points at 1.2 V, 1.08 V and 1.32 V the
   reference sits within 4 mV of the needed level (scratch decks of bias and OTA with a CMC
   search), and startup gives 15.4 mV at ff, 125 C, and settling 0.008 mV at ss, -40 C (signoff
   sim of commit 0c22235 with the drawn op-amp cells extracted). The replica was rescaled with the
   OTA of commit b1ee0e9 (quarter-scale control share), where XM34 needs 2 um, 14% over a quarter,
   to centre the reference, which then sits within 6 mV of the needed level. At ff, -40 C the
   common mode lands 0.4 mV from VCM, which signoff takes for a figure without its unit's prefix,
   so the bench lists cm_err_mv as printed.

   With the OTA of commit b1ee0e9 the output common mode after start-up fell to 33.7 mV below VCM
   at ff, 125 C (extracted), about six times the reference's DC offset there, while ss stayed
   within 2.3 mV. The error follows the CMFB switches' channel charge: at ff, 1.32 V the refresh
   and transfer switches at CMREF and CMC work near 0.29 V, where the NMOS half has 1 V of gate
   drive and the PMOS half almost none. With NMOS switches of 0.5, 0.3 and 0.15 um in place of 1
   um the error at ff, 125 C fell from 41.4 mV to 25.5, 20.0 and 16.9 mV (startup --schematic),
   and a 25 fF capacitor at CMC did not help (43.5 mV). Narrower NMOS switches do not fit the
   drawn CMFB's wiring (0.5 um failed M2 and M3 spacing, 0.3 um shorted the ports), so the
   switches stay at 1 um and the replica's XM34 is trimmed to 2.18 um instead, which centres the
   output common mode over the corners (2.25 um gave -8.0 mV at ff, 125 C, +20.8 mV at ss, 27 C
   and +15.4 mV at tt, 125 C, extracted). Narrow CMFB switches with a redrawn cell are the better
   fix and are not done.

Slow ring on the PMOS cascode gates
   On the whole extracted stage at ss, 125 C, nine mismatch samples gave mdac_step errors up to
   0.6717 mV, three times under the row where the plan asks five, and 0.234 mV without mismatch.
   A run that saved the bias and common-mode nodes showed why: after the main settling the
   residue rang by about 0.5 mV with a period near 16 ns, and so did the output common mode
   (496 mV to 505 mV from 12 ns to 20 ns). VBPC, the PMOS cascode gate of every op-amp, is a
   10 uA diode node, and the folding nodes' swing kicked it from 199 mV to 177 mV and 218 mV
   before it recovered. With 1 pF from VBPC to VDDA the same run gives 0.0113 mV. 1 pF on VBPC and
   VBNC together gave 0.0667 mV, but the bias block then took 350 ns to settle at ss, -40 C, and
   0.25 pF on both gave 0.2523 mV, so only VBPC is decoupled (scratch copies of the bias block,
   signoff sim of mdac_step with the ten-sample copy of the analog configuration, outside CI).
   With it, the settling-mc configuration on commit 97a8040 gives 0.3138 mV worst over ten samples
   at ss, 125 C (sample 2) and 0.0821 mV at ss, -40 C, 6.4 times under the row. The bias block
   now settles at ss, -40 C about 40 ns later, VBPC reaching 0.255 V at 140 ns against 0.263 V
   at its operating point (scratch bias start-up deck), and startup at ss and ff gives 0.8 mV to
   17.8 mV against 0.0008 mV to 16.5 mV before (signoff sim at the four ends, outside CI).
   In the CI run of commit 507fe4c, the settling row with the op-amp extracted read 0.3375 mV at
   tt, 125 C (D = -1) against 0.201 mV or less at every point in the CI run of ab9137e, and the
   drawn stage 0.2951 mV at ff against 0.208 mV. A run of the drawn stage at tt, 125 C that saved
   the bias and common-mode nodes (analog configuration, D = -1, outside CI) gives 0.438 mV with
   the capacitor and 0.3555 mV without it. mdac_step steps about 100 ns after the supply ramp, and
   at that point the stage has not left its start-up: VBPC sits 20 mV above its level and still
   falls by about 0.25 mV a nanosecond with the capacitor, and the output common mode sits 87 mV
   below VCM with it and 50 mV without it, still settling. The common mode and the residue ring
   after the main settling at tt, 125 C in both. The bench's figure there mixes start-up drift
   with settling; a step taken once the bias and common mode have settled would separate them.

   mdac_step now steps after 18 cycles, each case from the opposite residue. A longer run with
   check = 1 compares each level's mean over the clock period before the first step with its
   mean over the period 20 cycles later. At the nine points VBPC moves 0.0033 mV or less, VPTP
   0.049 mV or less and the output common mode 0.192 mV or less (tt, 125 C), against the 1 mV
   that the step asks (signoff sim of the converter configuration on the circuits of commit
   9e96cf7, outside CI). On the same circuits make settling-mc's configuration gives 0.3835 mV
   worst over ten samples at ss, 125 C (sample 10) and 0.0612 mV at ss, -40 C (sample 3), 5.2
   times under the row.

Common-mode wander from trapezoidal integration
   The first check run read the output common mode at one instant 1 ns before p2 and found it
   1.5 mV from its value 20 cycles later at ff, 27 C, against 0.16 mV or less at the other eight
   points; a mean over the clock period gave 1.95 mV. Printed cycle by cycle, the mean wandered
   by up to 2.6 mV from one cycle to the next with no trend. The same deck with gear integration
   at reltol 1e-4 and a 0.1 ns step ceiling settles smoothly and moves 0.15 mV, about 6 mV above
   the trapezoidal level. The wander is the integration's, not the circuit's: the check run now
   uses gear. The settling run keeps trapezoidal integration for its CPU budget; at ff, 27 C it
   reads err_mv within 0.002 mV of the gear run, but its common-mode figures 4 mV to 6 mV low
   (scratch copies of the signoff sim deck, circuits of commit 9e96cf7).

Bootstrapped switch
-------------------

One bootstrap unit a plate
   The first front end used a whole bootstrapped unit, with its own delay cell, for every
   bottom plate and top-plate path, about 350 devices a stage. One driver per input side now
   serves every pass pair of that side, one driver referenced to VCMI serves the top plates,
   and one delay cell serves each phase line. Sampler and capacitor DAC fell to 164 devices,
   and the tracking time constant at ss, 125 C went from 43.9 ps to 32.3 ps with wider pass
   devices.

Gate pulled below VSS at turn-on
   The falling ONB and LOCK edges dragged GATE and the release stack about 55 mV below VSS. A
   dummy NMOS on GATE, gated by ON, returns the charge.

Bottom plate released too early with the shared driver
   With four times the gate load, the bottom plate of the bootstrap capacitor was released
   before the gate had risen and dipped to -40 mV. A wider pull-down, a slower gate PMOS and a
   longer delay cell brought the dip to -7 mV.

Offset from a multi-finger shorting device
   A single 16 um shorting NMOS between the top plates has unequal drain and source junctions
   and left a 4.4 mV residue offset. It is split into two halves facing opposite ways.

Turn-off lock-up
   The first unit stuck with its gate and boosted node at 0.54 V, because the PMOS that released
   the pass-device lock was itself gated by the switch gate. That node is now pulled to VDDA
   while ON is low.

Bottom-plate undershoot
   The floating bottom plate of the bootstrap capacitor swung to -0.3 V at turn-on and put 1.52 V
   across two small devices. Its pull-down is now released only after the gate has risen and
   applied only after it has fallen.

Kick device over-stressed
   An NMOS from VDDA to the gate, gated by ON, saw VDD plus the input level at turn-off (1.69 V
   at ss). It was removed.

Residue offset from the top-plate short
   With both shorting units driven from TOPP, the residue was offset by about +0.17 V
   differential. The two units now face opposite ways, which keeps their charge common mode.

Edge coupling on the lock node
   The rising ON edge pushed an internal node about 50 mV above VDD. A dummy NMOS gated by ONB
   takes the coupled charge back.

Turn-on short through the bottom plate
   The bottom-plate pull-down XMNBOT took the delayed ONBD, so it still held the plate at VSS
   while GATE rose, and XMNTRK joined side A to VSS for 0.3 ns to 0.5 ns. At p2 the stage's
   feedback switches and the next stage's input switches pulled OUTP and OUTN down together. A
   second pull-down in series, XMNBOTR on the undelayed ONB, now releases the plate before the
   gate rises, and the plate is grounded only once both ONB and ONBD are high, after the gate has
   fallen. On the drawn stage (mdac_step, signoff sim of the analog configuration on the circuits
   of commits 35c7006 and 90bab4c):

   .. list-table::
      :header-rows: 1

      * - Point
        - Output common-mode dip
        - Overshoot
        - Error at 10.5, 13 and 15 ns, worst case
      * - tt, 125 C, before
        - 397 mV to 401 mV
        - 109 mV to 110 mV
        - -1.09, 0.20 and 0.42 mV
      * - tt, 125 C, after
        - 128 mV to 129 mV
        - 28 mV to 46 mV
        - 0.39, 0.07 and 0.11 mV
      * - ss, -40 C, before
        - 232 mV to 243 mV
        - 101 mV to 107 mV
        - 0.17, 0.09 and 0.01 mV
      * - ss, -40 C, after
        - 100 mV to 127 mV
        - 0.2 mV to 38 mV
        - 0.06, 0.04 and 0.02 mV

   The dip that remains is the charge that the two released plates on each output draw through
   XMNTRK as they rise from VSS to the output level, which every switch of this kind takes from
   its A side.

Terminal stress after the early release (open)
   The released plate now dips below VSS while GATE draws its charge from BOOT, and XMNBOT and
   XMNLOCK, whose gates are still high, see the dip on top of VDD: 168.5 mV over VDD at ss,
   -40 C against 77.6 mV before (sampler bench). The sampler's units stay under the kit's 1.65 V
   limit. The capacitor DAC's feedback switches exceed it at the turn-off of p2, across XMNCOMP
   (gate on ON, drain and source on GATE); no bench of the project measures them. The item stays
   in signoff/pending.

Comparator
----------

Hysteresis from the output latch
   The first NOR set-reset latch loaded the two latch nodes differently in each held state.
   Inverters now isolate the latch nodes from a NAND set-reset pair.

Slow decision at ss
   The first StrongARM took 1.44 ns at ss, 1.08 V, -40 C, because its mid-rail point is below
   threshold there. Wider input pairs and tail and latch PMOS with their wells tied to source
   brought it to 1.28 ns, still over the 0.8 ns budget.

Double-tail variant rejected
   A double-tail latch decided in 0.63 ns at ss, but its latch mismatch appeared as 15 mV to
   28 mV at the input. The design went back to the StrongARM, where the latch contributes
   about a fifth of its own mismatch.

Second double-tail attempt
   A double-tail comparator with an NMOS input stage of 0.3 um length decided in 0.52 ns at ss,
   -40 C, inside the budget. Its offset spread over ten samples at tt was 23.6 mV, against
   9.6 mV for the StrongARM, because the first stage gains only about 5 before the latch commits.
   The StrongARM stayed in the design.

Series latch thresholds at ss
   At ss, -40 C the StrongARM spent about 450 ps with both latch nodes near 0.5 V before it
   regenerated, because the NMOS and PMOS latch thresholds in series (about 0.55 V and 0.6 V)
   exceed the 1.08 V supply. Sizing alone reached 0.97 ns at best. The PMOS latch is gone: the
   input pairs drive the latch nodes through their cascodes, and only the NMOS cross-coupled pair
   regenerates, which gives 0.76 ns at ss, -40 C (comparator bench, nine points, --schematic).

   With grounded cascode gates the losing side then carried the tail current for the rest of the
   phase, 178 uW a comparator at ff, 125 C. Each cascode gate is now driven from the other side's
   output inverter, so the loser's cascode turns off once the winner has switched, and a
   comparator takes 3 uW to 7 uW. Turning the cascodes off during reset as well let the floating
   input drains share charge into the latch at the strobe, and the offset over ten samples rose to
   138 mV, so they stay on during reset. A 2 um latch NMOS left both output inverters switching
   together near metastability, which stopped one trip search on a time step, and the latch NMOS
   is 2.5 um. The offset over ten samples at tt is 45.8 mV (mean plus three sigma) and the nominal
   offset at ff, -40 C 27.1 mV against the 30 mV row.

Run stopped at ff, 1.32 V, 125 C with wcs passives
   The comparator bench started each run from the output latch's metastable operating point. In
   the crossed run at ff, 1.32 V, 125 C with wcs passives, one trip-search run resolved from it
   1.9 ns in and stopped on a time step (reported at node vrefp), so the bench gave no value
   there. The bench now starts from one of the latch's held states with a nodeset on the outputs;
   it reads only second decisions, as before. The same corner then gives 0.224 ns and 23.8 mV,
   and the nine points and ten samples at tt give the figures of before to within 0.1 mV and
   1 ps (signoff sim of the comparator bench, outside CI).

Kickback through the source resistance
   With 1 kohm sources the common-mode kick on the inputs turned into +17.9 mV of offset.
   Grounded-gate PMOS cascodes on the input drains brought it to +10.9 mV.

Flash kickback
   In the flash, the two comparators far from their thresholds decide hard and kick the
   shared inputs differentially. With 1 kohm sources the outer trips moved to +/-360 mV. The
   flash is driven by the stage-6 op-amp, so its bench uses a 50 ohm source.

Converter
---------

Reference switches ahead of the feedback switches
   The decision gates followed p2 through one gate and the equalizer opened with p1, so for
   D = 0 the bottom plates moved 0.15 ns to 0.4 ns before the bootstrapped feedback switches had
   closed, and the op-amp ran open loop in between. The capacitor DAC now makes p2late, the NOR of
   p2b and its delayed copy p2bd, which rises only after the delay and falls with p2. The
   decision gates close the reference switches on it and the equalizer stays closed until it
   rises. Judged by node response at 10% of each node's step for D = 0, the feedback switches now
   close 68 ps and 305 ps after p2 and the reference plates move 1.60 ns and 1.71 ns after it at
   tt, 125 C (465 ps and 475 ps against 2.46 ns and 2.66 ns at ss, -40 C), where before the
   plates moved first (scratch deck on the drawn stage, outside CI). The amplify phase now starts
   1 ns to 2.7 ns later, which the settling row absorbs.

Codes stalled at 40 MS/s at ff
   The 64-point ramp at 40 MS/s read 8 LSB at ff, 1.32 V, 125 C, with codes held at multiples of
   16 (16, 32, 48, 64, ..., 240) for two or three conversions at a time: stages 3 to 6 gave
   nothing, because at p2 the bootstrapped switches pulled each residue's common mode down to
   about 0.1 V and it took most of the 12.5 ns amplify phase to recover. With the bottom plates
   released before the gates rise (Turn-on short through the bottom plate) the same run reads
   1 LSB, with 61 of the 64 codes exact (signoff sim of ramp40 at ff on the circuits of commits
   35c7006 and 90bab4c, 28 and 24 CPU minutes, outside CI). At ss, 1.08 V, -40 C, where it read
   1 LSB before the mend, it reads 1 LSB after it, at 4.512 mW (signoff sim of ramp40 at ss on
   the circuits of commit 9e96cf7, 17 minutes of wall time, outside CI).

No DC solution with switched-capacitor loops
   In a DC solution the capacitors are open, so every op-amp is open loop and its SC
   common-mode feedback holds no charge. The operating point of the MDAC bench failed to
   converge at tt and at -40 C, and where it converged the outputs sat at the rail. The
   transient benches now ramp the supplies from zero and start with uic, as the chip powers up.

Simulation cost of the first integration
   The first assembled converter held 2,298 PSP devices, most of them in fifteen bootstrapped
   units per stage, and the next revision of the unit, with its own delay cell, raised that to
   about 3,100. A 120 ns transient of the first one took 255 s of CPU (about 70 s a clock
   period), which puts a 64-point ramp at about 95 minutes. The units now share one bootstrap driver per input
   side and one delay cell per phase line.

Slow bias start-up at ss, -40 C
   In the CI run of commit aa07e4f the ramp row read 30 LSB at ss (1 LSB at tt and ff). Only the
   first conversions missed: the codes sampled up to 200 ns gave 32 where 2 was right, and from
   234 ns on every code was within 1 LSB; ramp_40 missed on its first sample the same way. A
   converter run to 300 ns with the bias and common-mode nodes saved (ss, -40 C, outside CI)
   showed why. VBP drives about 8 pF of PMOS gates in six op-amps and the reference pulls it down
   with 20 uA, so VBN reached 0.45 V only at 110 ns, VCMI and VCMR followed it, and the op-amp
   outputs sat near VSS until about 130 ns. VPTP, on about 10 pF of PMOS pair tails, was still
   at 1.03 V at 300 ns against 0.61 V at its operating point, so the pair's PMOS half was off
   for the first conversions. The bias block now has a start-up kick: KICK follows the supply
   until VBN is up and then falls to VSS, and while it is high it pulls VBP, VBPC and VPTP down.
   In the same run with the kick, VBN, VBP, VCMI and VCMR come within 4% of their levels by
   60 ns and VPTN by 150 ns, VPTP reaches 0.58 V by 40 ns, and the stage outputs come to their
   level by 100 ns. A signoff sim of the ramp at ss then gives 1 LSB. The PTAT currents of bias_startup (1.83 uA or more at
   the nine points) and the startup rows at ss and ff (16.5 mV at most, pair tails 1.72 uA or
   more) did not change (signoff sim, outside CI), and the CI run of commit ab9137e gives 1 LSB
   at tt, ss and ff.

   The kick is not fully off when hot. KICK rests at 26 mV at ff, 125 C, and a single 2 um XM64
   then leaked 148 nA from VPTP against the 4.5 uA of its diode XM37 (bias block .op, scratch
   deck), which raises the PMOS tails' current: pair_cancel at ff, 125 C read 82.6% with the kick,
   81.4% without it and 81.1% without XM64 alone, and the top of pair_cancel_mismatch rose from
   86.6% to 87.7% (signoff sim of opamp_ac at ff, 125 C on copies with and without the devices,
   outside CI; CI run of ab9137e). Three changes to XM64 were run:

   - Source at VBP instead of VSS: XM64's leakage fell to 2e-18 A, since its gate then sits 0.86 V
     below its source, but at ss, -40 C VBP follows the supply while KICK is high, and VPTP stayed
     at 1.04 V for the first 80 ns (0.57 V with the single device) (scratch bias start-up deck of
     the bias block and six OTAs, outside CI).
   - Source at VPTN: 28 nA of leakage, and 66 nA at 4 um, but VPTN rises to 0.29 V while the kick
     pulls, and VPTP was at 0.82 V (2 um) and 0.71 V (4 um) at 40 ns against 0.54 V (same decks).
   - Two 4 um devices in series (XM64 over XM65), as strong as one 2 um device while KICK is high:
     VPTP follows the same start-up to within 5 mV at 40 ns and later, and pair_cancel at ff,
     125 C reads 82.2% (signoff sim of opamp_ac at ff, 125 C, outside CI).

   The stacked pair is in the design. The rows held before and hold with it; what is left of the
   leakage is the stack's own, at the 26 mV that KICK rests at.

   In the same CI run, mdac_step's settling error at ss rose from 0.073 mV (CI run of aa07e4f) to
   0.200 mV, still ten times under its row; the cause was not examined.

Converter time step
   The CI run of commit 8ace25d on the landing machine stopped the ramp at ss with 'Timestep too
   small' at 1.32 us, where the run of commit 8ba0023 on this machine had passed at every corner.
   The circuits are the same, so the difference lies in the last bits of the arithmetic. We ran
   the same ss deck with the C library's FMA and AVX2 paths turned off (GLIBC_TUNABLES, which
   changes the results of exp and log in their last bits) and it stopped at 7.13 ns, in the
   supply ramp, after a singular matrix at an internal gate node of a flash comparator and
   Newton iterations that left the rails. Raising itl4 to 30 or 100 did not help. The same deck
   with a 1e15 ohm rshunt, which moves every step a little, passed with the FMA paths on and
   off, so trapezoidal integration failed in one of four such runs. Gear integration at the same
   reltol passed all four (1 LSB each), at 26.3 to 27.6 CPU minutes against 19.4 to 19.9 for
   the trapezoidal runs (one-thread runs side by side, scratch copies of the ss deck of commit
   8ace25d, outside CI). The converter benches now integrate with gear.

PTAT starving bias
------------------

Start-up device left on
   The first PTAT cell held its start-up node at 0.51 V, because the always-on pull-up
   (0.5u/20u PMOS, gate at VSS) sourced more than the 4u/2u detector could sink at the
   weak-inversion gate voltage. The kick device then injected 5.5 uA into the cell, whose
   current fell with temperature instead of rising. The pull-up is now a 1/64 copy of the PMOS
   bias unit (0.16 uA) and the detector is half of the reference diode, which holds the node
   near 5 mV at the operating point (bias block .op at tt, 27 C, scratch deck).

Drain voltage moved the PMOS tail
   The first PTAT pair copied VPTN into an NMOS inside the pair cell, whose drain sat at 0.77 V
   while the NMOS tail sat at 0.21 V. At L = 2 um in weak inversion that difference alone gave
   4.85 uA against 3.39 uA (negres .op at tt, 27 C, scratch deck), so the pair was far from
   current-neutral. The PMOS tail gate (VPTP) now comes from the bias block, where the NMOS copy
   is cascoded to about the tail's Vds. The two tails now differ by about 14%.

Cancellation centred on the PTAT current
   With the PTAT tails, cancellation stays within a few percent over temperature at each process
   corner in the opamp_ac runs of commit d762938, but ss and ff still differ by a factor of about
   1.6, from rppd's corners and the NMOS halves of the pair, which sit in moderate inversion. The
   PTAT resistor was set so that the extremes straddle the 50% to 90% window (XR1 l = 18.6 um).

   Those hot figures were read at the wrong output level (see Level servo lost at 125 C
   The benches set CMC through 1.1 Gohm from their common-mode servo. At 125 C the CMFB switches'
   junctions leak about 1.6 nA into CMC, which the servo could not overcome, so the output common
   mode sat at 0.325 V at ff, 0.38 V at tt and 0.41 V at ss instead of 0.5 V. Every hot figure of
   opamp_ac, opamp_levels and opamp_headroom was read at that level, and the pair's cancellation
   at ff, 125 C read 74% where it is 111% at 0.5 V. An inductor in place of the resistors held the
   level but left the operating point unsolved at -40 C. A 10 Mohm path held the level at every
   corner, but in the CI run of commit aa07e4f one of the 180 mismatch samples (ff, -40 C, sample
   3) found four of its eight operating points only by a transient op, in a state with twice the
   core's output conductance and no CM loop crossing, so the mismatch rows had no value there.
   Raising the level servo's gain from 10 to 1000 on the 1.1 Gohm path solved that sample, but
   in the CI run of commit 692820b five of the 180 opamp_ac runs gave no value (the first at ss,
   -40 C, sample 12): at that gain the operating point falls to a state with CMC near -600 V and
   both outputs at VSS. An inductor in place of the path, with or without a tanh bound on the
   level servo, failed in every one of the six samples tried at ss, -40 C; on the 10 Mohm path,
   a tanh bound and nodesets on the outputs and on CMC each moved the failures to other samples,
   one to three in 30 at -40 C (op-only runs of the bench, outside CI). The trigger was the
   differential servo's gain of 100: at a gain of 1, with the level servo back at a gain of 10
   through 10 Mohm, every sample solves by gmin stepping alone, with the output level within
   4 mV and the outputs within 4 mV of each other (op-only runs at the six corner and
   temperature ends with 30 samples each, outside CI; then signoff sim of the whole bench at the
   nine points with the 180 samples, and the CI run of ab9137e). opamp_levels and
   opamp_headroom, which have no mismatch rows, keep their servo.

Device probes on extracted cells
   Extracted netlists renumber devices, so the headroom prints, which read each device's vds and
   vdss, cannot run on the drawn cells. They moved to the opamp_headroom bench, which runs with
   --schematic. opamp_ac and opamp_levels read node voltages and supply currents only, and the
   startup bench senses the pair's tail currents through zero-volt sources on its supply pins.

   A probe that found nothing left its figure at the starting value of the search, so the headroom
   bench printed 10000 mV for the OTA and the pair on extracted cells, and the sampler bench would
   have printed ov_min_mv = 10000 on an extracted sampler. Both benches now check every probe after
   the analysis, name each one that found nothing and stop with an error, so signoff reports
   their rows as not measured (signoff sim of opamp_headroom at tt on the extracted op-amp cells,
   and the sampler bench's deck at tt with one device name altered, outside CI).

   The merged extraction of make pex keeps the schematic's device and net names, so since commit
   04b35da the headroom bench finds every device on the extracted op-amp cells and its row is
   measured in the converter configuration (signoff sim of opamp_headroom at the nine points).
   signoff's own extraction, which the analog configuration uses, still renumbers devices.

Start-up bench cost
   The start-up bench on the product's stage took 10 CPU minutes a run with gear integration at
   reltol 1e-4 and a 0.1 ns step ceiling. Trapezoidal integration at reltol 1e-3 with a 0.5 ns
   ceiling brought it to 3.3 minutes at tt, 27 C, against the 3-minute budget.

Headroom (open)
   The headroom row holds at every corner and temperature, with 50 mV beyond each device's
   saturation voltage. With --schematic on commit b1ee0e9 it misses at all nine points, by the
   bias block's devices first.

   - The bias block's NMOS reference cascode XM14 and its sink XM15 share the diode's own Vgs
     (VBN). At ff, 125 C the two saturation voltages together exceed VBN by 69 mV, so no VBNC can
     hold both. The PMOS reference pair XM10 and XM11 leaves 4 mV for both at ff, 125 C (XM10 at
     -140 mV). Dropping both cascodes makes the diodes work at other drain voltages than the OTA's
     sinks and folding sources, and the OTA's currents fell by 4% to 15% (ss, -40 C worst), so the
     cascodes stay.
   - The replica's PMOS cascode XM40 sits 162 mV into triode at ff, 125 C, because the controlled
     share's gate level OR rises when hot. The reference stays within 6 mV of the needed CMC level
     there.
   - In the OTA, a higher second-stage Vgs lifts O1 for the NMOS sink and cascode, but at ss, 125
     C the PMOS cascode XM5 then goes into triode because VBPC fixes the top of the stack (XM15 at
     7u/0.3: XM5 at -52 mV; XM15 at 8u/0.25 with XM7 at 30u: every OTA margin at ff, 125 C at
     least 50 mV but core gain 59.2 dB at ss, 125 C). Resizing XM5 and XM6 (12 um to 48 um, 0.3 um
     to 1.2 um) gave no size that holds both ss, 125 C and ss, -40 C, and the sink cannot leave
     the bias unit's length without its current moving by a factor of two.
   - The drawn OTA now has a wider input pair and NMOS cascode, which lift the tail and B1 at ff,
     125 C. Its own worst margins are 43 mV at tt, 125 C, 16 mV at ss, 125 C and 19 mV at ff, 125
     C (opamp_headroom --schematic, commit b1ee0e9).

   Three attempts are recorded above: the bias block without its reference cascodes (the OTA's
   currents moved by 4% to 15%), the OTA's second stage raised through XM15 and XM7 (core gain
   59.2 dB at ss, 125 C against the 62 dB row), and the PMOS cascodes XM5 and XM6 resized over
   12 um to 48 um and 0.3 um to 1.2 um (no size holds both ends at ss). None brings every device
   50 mV into saturation at the nine points, and the row stands in signoff/pending with its best
   figure, -162.4 mV (bias XM40, ff, 125 C), which signoff sim --schematic at the nine points
   still gave on the circuits of commit 54394ad with the stacked kick pair. The replica's XM40 is
   a cascoded diode whose room is VBPC + Vsg(XM40) + Vsg(XM30) - VDD, and at ff, 125 C the two
   Vsg fall with the thresholds while VBPC does not. A fix needs the bias block to raise VBPC at
   ss, 125 C and VBN at ff, 125 C before the OTA can raise O1, which is not done.

   Since then the bench leaves out diode-connected devices (XM12 of the OTA and XM1, XM3, XM5,
   XM7, XM17 to XM20, XM23, XM33, XM37, XM44, XM46 and XM48 of the bias block), which are
   saturated by construction, and judges the core at 0.25 V per side too. On the circuits of
   commit 6f60fe0 at the nine points the worst is still -162.4 mV (XM40, ff, 125 C), the core
   reaches -12.2 mV at 0.25 V per side (ff, 125 C), and the pair's devices are up to 138.1 mV
   into triode at 0.125 V per side when hot.

Start-up released at a fixed current when hot
   At 125 C leakage and partial conduction during the ramp held the PTAT core at 7% to 40% of its
   current. The detector, which compared the cell with a copy of IREF, read that as started, so
   the start-up node peaked at 7 mV to 63 mV and the kick never acted (bias_startup at the nine
   points, loaded as in the converter). The detector now compares a 2.5:1 copy of the reference
   diode, degenerated like XM21, with a plain copy, so it releases at about two thirds of the
   cell's own current at every corner. Its mirror had to be small (2u/2u), because at 5u/4u and
   10u/4u the sense node could not follow the 0.1 us ramp and the kick never acted at ss, -40 C.
   The start-up node now rests 70 mV to 130 mV above VSS, so two inverters drive the kick and
   hold it fully off; driven straight from that node it leaked 35 nA into the cell at tt, 125 C.

Tail references slower than the core
   With the cell started, the pair's tail references lagged: VPTP carries about 10.6 pF of PMOS
   tails against a diode of 2.5 uA to 4.5 uA, a time constant near 140 ns, and read 56% to 61% of
   its current 100 ns after the ramp at 125 C, while a kick on PPT alone drove the core to 1.75
   times its current. The tail references now run at four tails' current at the same density,
   and the kick is three limited currents, pulled from PPT and pushed into VPTC and VPTN, released
   by the same detector. Variants run on the way (signoff sim of bias_startup at the nine points):

   - only the PMOS copy scaled, with the first kick: VPTP followed the overshooting core, 122% to
     194%, and the core reached 234% at ss, -40 C;
   - a limited kick on PPT alone: 102% at tt, 125 C, but at ss, -40 C the core carried 3.5 nA
     100 ns after the ramp, because about 10 uA cannot slew PPT's gates by 0.6 V in time;
   - a kick into VPTC alone: after the release the core crept up and read 50% to 85%;
   - the start-up node's capacitor at 8 fF: the kick came after the ramp at ss, -40 C; at
     3u and 4u squares the trade moved between lateness cold and overshoot hot, and 5u was kept;
   - XM52 scaled as one 3.08u device: the narrow-width shift left the tails 6% low and
     pair_cancel at 55.0% at ss, -40 C; four 0.77u fingers fixed it.

   That design read 83.8% to 100.5% for the slowest reference (VPTP) and at most 125.6% for the
   core (ss, 125 C), against 95% that the project row bias_startup_early asks. A fast-ramp deck
   that prints the three currents every 20 ns to 400 ns showed why at ss, 125 C: the detector
   releases only near the end of the ramp, when the core carries about 2.5 times its current, and
   VPTP starts to move only once VPTN is up, so 20 ns after the release XM37 carried 23% of its
   current, with VPTP 0.09 V above its level. The third attempt works on VPTP alone:

   - the PMOS reference at eight tails' current, no other change: 96.1% at ss, 125 C but 92.2% at
     ss, -40 C, where the larger copy XM35 slows VPTN;
   - a kick on VPTP while the PTAT kick is on (XM82, limited by XM83 from IREF) with the
     reference at four tails: 96.8% at ss, 125 C and 91.8% at ff, 125 C with XM77's size, 106.5%
     and 93.8% at twice that, and at 8u still 96.3% at ff, 125 C with 129% at ss, -40 C;
   - both, kept: the reference at eight tails and XM83 at twice XM77.

   The kept design reads 99.3% (ff, 125 C) to 106.1% (ss, 125 C) for the smallest of the three
   currents at the nine points (signoff sim of bias_startup on the circuits of commit 9e96cf7), and
   the row is met. The core still reaches 125.6% at ss, 125 C, because the release comes late
   in the ramp; the row judges the smallest current only. The larger reference draws 10.9 uA more
   from VDDA at tt, 27 C in bias_startup's deck.

Runs stopped on a time step after the tail reference change
   In the CI run of commit bd3ba19 the startup run at tt, 125 C stopped at 384.1 ns with
   'Timestep too small' and the trouble node IREF, and the ramp at ff stopped at 133.8 ns with
   the cause unrecorded; the other 8 startup runs and the ramp at tt and ss ran. On the bias
   block of commit 4a34e9f the same startup deck ran past that instant (to 390 ns, as far as it
   was run). The cause is not traced to a device: the PMOS tail reference at eight tails without
   the VPTP kick stops at the same instant, and in the last 15 time points no bias node moved
   more than 24 mV (VCMI, kickback at a clock edge). IREF is fed by an ideal current source in
   every bench and had no capacitance but the mirror gates. A capacitor from IREF to VSS lets
   both decks pass their stopping points (scratch copies of the CI decks, to 390 ns and 400 ns):
   1 pF slowed the start-up, the core reading 89.6% 100 ns after the ramp at tt, -40 C, and about
   0.1 pF and 0.25 pF both kept bias_startup_early met (99.4% and 99.5% least at the nine points,
   signoff sim). 0.25 pF is kept. In the CI run of commit 8ba0023 every startup and converter run
   finished.

Model
-----

Threshold search stopped on a time step
   In 30 ss mismatch samples of the model bench, the thresholds deck stopped one sample on 'Timestep
   too small' at node vrefp, 3.3 ns into a bisection run, after a singular matrix at an inner node
   of a ladder resistor (signoff sim, outside CI). The deck integrates trapezoidally to keep the
   bench within its two minutes. A run that stops is now repeated with gear at a 0.1 ns ceiling,
   and the deck still fails when the repeat stops too. With the repeat all 30 samples converged,
   one of them through the repeat, with INL from 0.175 to 0.318 LSB (signoff sim of the model
   bench at ss with 30 samples, outside CI).

Stage comparators read from a shared input
   A first threshold deck fed each stage's two comparators and the flash's three from one input,
   as in the converter, with two or three trial values a run. The kickback of the comparators
   that share the input moved the flash's upper trip 8.9 mV up and a stage's low trip 5.4 mV
   down at tt, 27 C. Each comparator now has its own 50 ohm input, so the fifteen searches share
   every run.

Layout
------

Shorts from generator geometry
   In the OTA, a new row's tap strip started at the previous row's poly edge, so its metal3
   rail touched the gate bus below and shorted INN to VSS. Rows now leave 0.35 um before the
   next tap strip.

Metal2 rules at the kit's device stripes
   At full via coverage the generator's source and drain metal2 stripes came within 0.15 um of
   the gate strap (M2.b, 124 violations in the OTA), and single-finger gate pads were under the
   minimum metal2 area (M2.d). Stripe vias now stop 0.1 um short of each end and the scripts
   widen single-finger gate pads.

Standard-cell GDS rescaled the bootstrapped switch
   Reading the standard-cell GDS after loading artpipe_bootsw changed Magic's internal grid, and
   the sampler script then rewrote the switch's device cells, so LVS saw 0.12 um gates. The
   sampler reads the library first and saves only the cells it made.

Unequal capacitor wiring in the CMFB
   The two sides' capacitor verticals crossed different numbers of channel tracks, giving 17.4 fF
   on AP against 15.4 fF on AN. A mirrored track order with every vertical across the whole
   channel made the pairs equal.

Cs/Cf fringe error in the capacitor DAC
   In the first array the extracted top-plate fringe of a Cf unit was 0.70 fF against 0.82 fF
   for a Cs unit, a systematic 0.16% ratio error. A TopMetal1 stub on each Cf unit evens it
   out (1.650 fF against 0.828 plus 0.816 fF).
