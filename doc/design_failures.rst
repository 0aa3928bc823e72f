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

Cancellation spread over temperature (open)
   The pair runs in weak inversion, so its transconductance falls roughly as 1/T while the
   core's output conductance stays flat. Cancellation spans 37% (ss, 125 C) to 75% (ff, -40 C),
   wider than the 50% to 90% window. A second attempt set the pair tail with a resistor, which
   held the pair's gm within about 5% and gave 52% to 82% in block runs, with 50.5% and 89.7%
   among five mismatch samples. It needed a PMOS-only pair, because the NMOS half and its tail
   have only about 100 mV at ss, 1.08 V, -40 C with the outputs at 0.375 V. A PMOS-only pair is
   no inverter pair and is not current-neutral, so that attempt was not taken into the design,
   and the cancellation row stays open.

Output common mode hot at ff (open)
   The CMFB takes VBN as its reference, and mirror-ratio error between the folding-node currents
   leaves the output common mode 35 mV from VCM after start-up at ff, 125 C. A replica of the
   folding node as the CMFB reference brought the worst corner to 22.2 mV in block runs, and is
   not yet in the design.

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
   The StrongARM stays in the design and the decision-time row stays open at ss.

Kickback through the source resistance
   With 1 kohm sources the common-mode kick on the inputs turned into +17.9 mV of offset.
   Grounded-gate PMOS cascodes on the input drains brought it to +10.9 mV.

Flash kickback
   In the flash, the two comparators far from their thresholds decide hard and kick the
   shared inputs differentially. With 1 kohm sources the outer trips moved to +/-360 mV. The
   flash is driven by the stage-6 op-amp, so its bench uses a 50 ohm source.

Converter
---------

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
