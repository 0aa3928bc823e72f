artpipe datasheet
=================

artpipe is an 8-bit, 30 MS/s pipelined analog-to-digital converter for IHP SG13G2 at 1.2 V. It
converts a 1.0 V peak-to-peak differential input around 0.50 V with six 1.5-bit MDAC stages and
a 2-bit flash, and a SystemVerilog block aligns the stage decisions and performs the overlapping
add. Every residue op-amp is a folded-cascode, two-stage design whose output conductance is
partly cancelled by a long-channel cross-coupled inverter pair. The converter runs from -40 C to
125 C on 1.08 V to 1.32 V, needs no trim, and quotes every error untrimmed.

Function
--------

The input is sampled on the falling edge of p1e, the early copy of the phase that follows CLK
high. Stage k resolves one 1.5-bit decision D in {-1, 0, +1} against plus and minus a quarter
of the reference and passes the residue 2 Vin - D Vref to the next stage, where Vref is
VREFP - VREFN = 0.5 V. Odd stages sample while CLK is high and even stages while it is low. The
flash resolves two bits from stage 6's residue. The correction logic delays each stage's
decision to the sample's flash decision and adds

   code = 126 + 64 D1 + 32 D2 + 16 D3 + 8 D4 + 4 D5 + 2 D6 + (flash count),

which spans exactly 0 to 255. A comparator offset up to a quarter of the reference (125 mV
differential) is absorbed by the redundancy.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Function
   * - VINP, VINN
     - in
     - 0.25 V to 0.75 V
     - differential input, 1.0 V peak-to-peak full scale around VCM
   * - VREFP, VREFN
     - in
     - 0.75 V, 0.25 V
     - references from off-chip buffers (2 ohm, 100 pF in the benches)
   * - VCM
     - in
     - 0.50 V
     - input and residue common mode
   * - IREF
     - in
     - 20 uA
     - bias reference current, sunk from VDDA into the bias block
   * - CLK
     - in
     - 0 to VDDD
     - 30 MS/s, 50% duty
   * - D[14:0]
     - out
     - 0 to VDDA
     - stage decisions {FH, FM, FL, HI6, LO6, ..., HI1, LO1}
   * - VDDA, VDDD, VSS
     - supply
     - 1.08 V to 1.32 V
     - analog supply, clock generator supply and ground

The correction logic (artpipe_correct) takes clk, rst_n and d[14:0] and gives code[7:0] and
valid.

Timing and latency
------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - Sample rate
     - 30 MS/s (33.333 ns), tested to 40 MS/s at tt
   * - Non-overlap gap between the phases
     - 0.38 ns to 0.95 ns over the corners (clkgen bench, CI run of commit 05a1efc)
   * - Amplify window to the next stage's sampling instant
     - 15.8 ns at tt, 15.5 ns at ss and 16.0 ns at ff, from p2's rise to the next stage's sampling instant (model bench, CI run of commit 05a1efc)
   * - Latency
     - 5 rising CLK edges from the sampling instant to the code
   * - valid
     - rises with the first complete code after rst_n is released

Results
-------

The figures come from the CI run of commit 05a1efc (a clean clone's .ci/run, 2026-12-22), which runs ``signoff run`` on both configurations. Block rows give
the worst over -40, 27 and 125 C at each corner. The source column says whether a figure comes
from the real-number model, from transistors with the op-amp's cells extracted and the rest from
schematics, or from the drawn stage extracted whole.

.. list-table::
   :header-rows: 1
   :widths: 34 12 9 9 9 27

   * - Figure
     - Limit
     - tt
     - ss
     - ff
     - Source
   * - Largest error on a 64-point ramp at 30 MS/s, nominal devices (LSB)
     - 2
     - 1
     - 1
     - 1
     - transistors, op-amp cells extracted
   * - Largest error on a 64-point near-Nyquist sine, 13.6 MHz, nominal devices (LSB)
     - 2
     - 1
     -
     -
     - transistors, op-amp cells extracted
   * - Largest error on a 64-point ramp at 40 MS/s, nominal devices (LSB)
     - 2 (stretch)
     - 1
     -
     -
     - transistors, op-amp cells extracted
   * - Power while converting (mW)
     - 22 at tt
     - 5.01
     - 4.40
     - 5.77
     - transistors, op-amp cells extracted
   * - Model against transistors on the ramp, largest code difference (LSB)
     - 1
     - 1
     - 1
     - 1
     - model and transistors
   * - INL, worst of 10 mismatch samples (LSB)
     - 1
     - 0.34
     - 0.28
     - 0.56
     - model
   * - DNL, nominal devices (LSB)
     -
     - 0.29
     - 0.24
     - 0.29
     - model
   * - SNDR at 13.60 MHz, 0.49 V peak (dB)
     - 46
     - 49.20
     - 49.35
     - 48.89
     - model with the noise estimate
   * - SFDR (dB)
     -
     - 68.7
     - 69.0
     - 69.7
     - model with the noise estimate
   * - ENOB (bits)
     -
     - 7.88
     - 7.91
     - 7.83
     - model with the noise estimate
   * - Op-amp DC gain with the pair (dB)
     - 60
     - 78.2
     - 71.7
     - 84.6
     - extracted op-amp
   * - Loop phase margin (deg)
     - 60
     - 66.7
     - 72.5
     - 60.8
     - extracted op-amp
   * - Residue error from 13 ns after a 0.5 V step (mV)
     - 2
     - 0.044
     - 0.037
     - 0.190
     - drawn stage, extracted
   * - Residue settling time constant (ns)
     -
     - 0.97
     - 0.78
     - 1.45
     - schematic stage, op-amp cells extracted (model bench)
   * - Correction logic: failures in the bench around the model
     - 0
     - 0
     -
     -
     - RTL, 7,328 codes checked
   * - Correction logic routed: violations, setup and hold slack (ns)
     - 0, 0, 0
     - 0, 7.424, 0.114
     -
     -
     - stock OpenROAD flow, slow and fast Liberty, 5% derate

The model's noise is an estimate. ngspice devices are silent in transient, so the model adds at
each stage's sampling a normal draw of 382 uV rms input-referred at tt (325 uV at ss, 471 uV at ff), made of the
amplify loop's .noise integrated to a sampled figure (345 uV at tt) and the kT/C of the
sampling capacitors (166 uV at tt), with a fixed seed. The INL, DNL and SNDR figures include
it.

Curves
------

Every curve is drawn by make datasheet from the records of the CI run of commit 05a1efc (a clean clone's .ci/run, 2026-12-22).

.. figure:: datasheet_inl_dnl.png

   DNL and INL against code from the model's fine ramp (17 samples a code) at tt, ss and ff,
   nominal devices. With 17 samples a code the histogram resolves DNL in steps of 0.06 LSB, and
   the noise estimate moves samples between neighbouring codes, so much of the DNL shown is the
   measurement's own grain.

.. figure:: datasheet_spectrum.png

   Spectrum of the model's 4096-point coherent sine at 13.60 MHz and 0.49 V peak, at tt.

.. figure:: datasheet_loop_gain.png

   Differential loop gain and phase of the op-amp in its amplify loop at 27 C, on the merged
   extraction of its cells.

.. figure:: datasheet_settling.png

   Differential residue of the drawn stage, extracted, after the step from -0.5 V to +0.5 V with
   D = +1, at tt, ss and ff.

.. figure:: datasheet_ramp_codes.png

   Codes of the transistor converter on the 64-point ramp at tt against the ideal code.

.. figure:: artpipe_core_layout.png

   The drawn cells of one stage (make layout-png).

Power
-----

At tt the converter draws 4.03 mA from VDDA and 0.15 mA from VDDD while converting, 5.01 mW in
all (ramp bench, CI run of commit 05a1efc). These currents are for the standard cells simulated
from the kit's netlists, without their layout parasitics. The analog supply carries the six
op-amps, the bias block, the comparators and the reference ladder; VDDD carries the clock
generator. The reference buffers, the reference current source and the correction logic are
outside this figure.
