Simulation benchmark
====================

Every bench runs in one ngspice thread. The converter benches simulate the whole of artpipe_adc
on transistors, with the correction RTL in the loop through d_cosim on Icarus. This note records
what each run costs, because the plan budgets CPU time per bench and CI has a hard limit of
120 minutes on 8 cores.

Block benches
-------------

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs in the sign-off
     - CPU a run
     - Budget
     - Measured in
   * - opamp_ac
     - 9 corner points and 180 mismatch samples
     - 73 s at tt, 27 C and 47 s at ff, 125 C with the OTA of commit b1ee0e9 (38 s with the
       first drawn OTA), about 25 s with --schematic; each of eight operating points needs
       dynamic gmin stepping. With the servo of commit 56fd9b5, 186 runs (nine points and 180
       samples) took 207 CPU minutes, 67 s a run, on 7 cores in 31 minutes of wall time. On the
       merged extraction of make pex, 12 to 19 s at tt, ss and ff (Merged extraction below). In
       the CI run of commit 8ba0023 its 189 runs took 5 s to 24 s, 11.6 s on average, and two
       mismatch samples at ss, -40 C took 22 s and 24 s. In the CI run of commit 05a1efc they
       took 5 s to 19 s, 12.0 s on average
     - 20 s
     - signoff sim, extracted cells unless stated
   * - opamp_levels
     - 9
     - about 13 s
     - 
     - signoff sim, nine points on 8 cores in 26 s of wall time
   * - opamp_headroom
     - 9, on the merged extraction of the op-amp's cells
     - about 3 s
     - 
     - signoff sim, nine points on one core in about 30 s of wall time
   * - startup
     - 9
     - 3.7 min to 4.4 min with the reference amplifier of commit fbf7c6c and later (3.3 min before
       it) with trapezoidal integration at reltol 1e-3 and a 0.5 ns step ceiling; 10 min with
       gear at reltol 1e-4 and a 0.1 ns ceiling. On the circuits of commit 54394ad with the
       stacked kick pair, at tt, 27 C: 261 s as it stands, 255 s with KLU (cm_err_mv 12.094
       against 12.095), and about 245 s with a 1 ns ceiling (tt and ss at 27 C together in 490 s,
       12.375 and 15.362 mV against 12.099 and 15.243 mV in the CI run of ab9137e); neither was
       taken. In the CI run of commit 8ba0023, on the merged extraction and the bias block of
       that commit, 72 s to 92 s
     - 3 min
     - signoff sim at tt, 27 C, extracted cells; CI as stated
   * - mdac_step
     - 9 here and 3 in the analog configuration
     - 3.6 CPU minutes on the drawn stage at tt, 125 C with 14 settling cycles and a 0.2 ns step
       ceiling (5.7 minutes with a 0.1 ns ceiling, the same figures within 0.003 mV); the first
       step now comes after 18 cycles, about 130 ns more. The bench of commit 8a997bd, which
       stepped after three cycles, took 3.8 minutes with a 0.1 ns ceiling. With 18 cycles on
       the circuits of commit 9e96cf7: 2.7 to 3.5 minutes a run for the 20 runs of make
       settling-mc (drawn stage, ss, four runs side by side), 2.0 minutes in the converter
       configuration at ff, 27 C. The check run (check = 1, 38 cycles, gear at reltol 1e-4, 0.1
       ns ceiling) takes 8 to 10 minutes; it runs once, outside CI. In the CI run of commit
       8ba0023, 99 s to 165 s in the converter configuration
     - 5 min
     - signoff sim of the analog configuration at tt, 125 C, commits 4bf5625 and acf39cd;
       commit 9e96cf7 as stated, wall time of one-thread runs on a loaded machine
   * - bias_startup
     - 9
     - about 10 s for both ramps, with the converter's loads on the bias block
     - 
     - signoff sim, nine points
   * - bias_loop
     - 9
     - 1.1 s at tt, 27 C and 2.5 s at ff, -40 C
     - 20 s
     - ngspice on the bench's deck, timed with time

opamp_ac run time
-----------------

Each ac analysis solves the operating point again, so a run solves the same point eight times,
and each needs dynamic gmin stepping. With ``rusage`` after each analysis, the run at tt, 27 C
on the circuits of commit 54394ad (op-amp cells extracted) took 65.9 s of analysis and 15,064
Newton iterations, about 1,880 and 8 s for each operating point. Four changes to the solver
options were run on that deck, at tt, 27 C, outside CI:

.. list-table::
   :header-rows: 1

   * - Option
     - Analysis time
     - Result
   * - none (as in the bench)
     - 65.9 s
     - gain_db 82.3517, cancel_pct 62.3898
   * - ``noopiter`` (no plain Newton before gmin stepping)
     - 86.0 s against 89.4 s for the bench beside it (signoff sim, CPU of the whole run)
     - the same figures
   * - ``itl1=500``
     - 65.8 s
     - the same figures
   * - ``gminfactor=4``
     - 57.4 s
     - the same figures
   * - ``gminsteps=0`` (source stepping)
     - 18.9 s
     - 82.3519 and 62.3905; but at -40 C source stepping failed in every run, and ngspice then
       found each point by a transient op, which earlier gave wrong states (design failures
       note, Level servo lost at 125 C), so the run of the nine points and 180 samples was
       stopped after 40 runs

None reaches the 20-second budget with gmin stepping, and the bench stays as it was
(signoff/pending).

Merged extraction of the op-amp's cells
---------------------------------------

signoff's own extraction writes every finger of a multi-finger device as a device of its own and
keeps the shorted dummies, so artpipe_ota comes out with 90 transistors against 19 in its
schematic. ``make pex`` extracts artpipe_ota, artpipe_negres and artpipe_cmfb with Magic instead
and writes build/pex/CELL.spice, which signoff/artpipe.toml names as each cell's ``extracted``
netlist:

- scripts/pex_extract.tcl flattens the cell, writes the flat copy and reads it back, and extracts
  it with ``ext2spice lvs``, ``hierarchy off``, ``merge none`` and ``cthresh 0``. The
  hierarchical extraction puts a node's whole junction area on one finger. The flat copy is read
  back from disk because, extracted straight from memory, it gave capacitances about a hundred
  times too large.
- scripts/pex_merge.tcl merges fingers that share model, l, finger width, gate, bulk and the
  pair of source and drain nets into one device written with the total w and ng, and no m. It
  drops devices with all four terminals on one net and keeps every wiring capacitor. Nets and
  devices take the schematic's names wherever exactly one merged device fits a schematic device.

The junction areas and perimeters of a merged device are the sums over its fingers, taken on the
side of the net each one sits on. Once ``as`` is given, the kit's sg13_lv subcircuits pass as,
ad, ps and pd to PSP unchanged with nf = ng, and PSP divides them by nf for each finger, so the
sums are what the model expects. The summed junctions of every net equal those of signoff's own
extraction, dummies aside.

.. list-table::
   :header-rows: 1

   * - Cell
     - Devices, signoff's extraction
     - Devices, merged
     - Wiring capacitance, signoff's / merged
   * - artpipe_ota
     - 90 and 2 MIM
     - 19 and 2 MIM
     - 313.2 fF / 314.0 fF
   * - artpipe_negres
     - 24
     - 6
     - 117.0 fF / 117.1 fF
   * - artpipe_cmfb
     - 20 and 4 MIM
     - 16 and 4 MIM
     - 90.37 fF / 90.78 fF

``signoff extract signoff/artpipe.toml`` accepts all three as extractions of their cells, and the
pex check of a copy of signoff/artpipe_core.toml with the same ``extracted`` keys passes them with
the merged capacitances above. The same extract refused a copy with XM1 at half its width and one
with two thirds of the OTA's capacitors removed (131.3 fF, under half of Magic's 313.2 fF).

We ran opamp_ac on both netlists with ``signoff sim CONFIG opamp_ac --corner C --at temp=T
--samples 0``. CONFIG is signoff/artpipe.toml for the merged netlists, and a copy of it without
the ``extracted`` keys for signoff's extraction. CPU is user and system time of the whole
command under ``/usr/bin/time``, with two runs side by side on the machine.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, 27 C, signoff's
     - tt, 27 C, merged
     - ss, -40 C, signoff's
     - ss, -40 C, merged
     - ff, 125 C, signoff's
     - ff, 125 C, merged
     - Largest difference
   * - gain_db
     - 82.352
     - 82.352
     - 80.969
     - 80.969
     - 85.083
     - 85.082
     - -0.001
   * - pm_deg
     - 70.226
     - 67.792
     - 74.771
     - 72.504
     - 64.296
     - 61.587
     - -2.71
   * - cm_pm_deg
     - 61.246
     - 59.679
     - 62.954
     - 61.582
     - 57.740
     - 56.155
     - -1.59
   * - gout_us
     - 20.058
     - 20.058
     - 24.635
     - 24.635
     - 8.5951
     - 8.5959
     - +0.0008
   * - gout_core_us
     - 53.332
     - 53.332
     - 58.547
     - 58.547
     - 48.323
     - 48.324
     - +0.001
   * - cancel_pct
     - 62.390
     - 62.390
     - 57.922
     - 57.922
     - 82.213
     - 82.212
     - -0.001
   * - core_gain_0_db
     - 73.853
     - 73.853
     - 73.446
     - 73.446
     - 70.080
     - 70.079
     - -0.001
   * - power_uw
     - 701.01
     - 701.01
     - 625.94
     - 625.94
     - 790.42
     - 790.41
     - -0.01
   * - cmc_offset_mv
     - 6.8401
     - 6.8393
     - 6.5296
     - 6.5246
     - 4.3448
     - 4.8525
     - +0.51
   * - vcmi_v
     - 0.64602
     - 0.64602
     - 0.80129
     - 0.80129
     - 0.44944
     - 0.44943
     - -0.00001
   * - cmref_v
     - 0.37737
     - 0.37737
     - 0.46517
     - 0.46516
     - 0.27928
     - 0.27928
     - -0.00001
   * - f_unity_mhz
     - 264.45
     - 266.23
     - 284.11
     - 286.90
     - 233.96
     - 235.45
     - +2.79
   * - f_cm_mhz
     - 115.84
     - 111.94
     - 107.38
     - 104.85
     - 102.58
     - 100.05
     - -3.9
   * - tau_est_ns
     - 0.60184
     - 0.59782
     - 0.56019
     - 0.55473
     - 0.68026
     - 0.67595
     - -0.0055
   * - loop_lf_db
     - 47.300
     - 47.379
     - 47.902
     - 47.970
     - 46.467
     - 46.561
     - +0.094
   * - CPU a run
     - 47.1 s
     - 17.2 s
     - 46.8 s
     - 19.0 s
     - 36.8 s
     - 12.3 s
     - 

The DC figures agree within 0.01%. The exception is cmc_offset_mv at ff, 125 C (0.51 mV),
where the CMC level is set by about 1.6 nA of junction leakage across the bench's 10 Mohm servo
resistor, so 50 pA moves it by 0.5 mV. The loop figures differ more. On the merged netlists the
phase margin is 2.3 to 2.7 degrees lower, the common-mode margin 1.4 to 1.6 degrees lower,
f_unity up to 1% higher and f_cm 2.4% to 3.4% lower. At ff, -40 C, the worst point of loop_pm on
the merged netlists, pm_deg is 60.815 against 63.946 (3.1 degrees lower) and cm_pm_deg 56.772
against 58.574, and the run on signoff's extraction took 52 CPU s. All these fit within
3.5 degrees for pm_deg, 2 degrees for cm_pm_deg and 4% for the unity-gain frequencies, with every
other figure within 0.1% and cmc_offset_mv within 1 mV.

The loop differences come from writing the fingers as one PSP instance with ng rather than from
the extraction. Two more runs at tt, 27 C show this:

- signoff's own extraction, merged by scripts/pex_merge.tcl, gave pm_deg 67.722, cm_pm_deg 59.633
  and f_unity_mhz 266.50, against 67.792, 59.679 and 266.23 on the project's extraction.
- The merged netlist written back as one-finger devices, all turned one way with the junction sums
  shared equally, gave pm_deg 65.951, cm_pm_deg 56.070 and f_unity_mhz 245.37. signoff's own
  finger-by-finger netlist of the same circuit gives 70.226, so the margin also moves by a few
  degrees with how the same junctions are spread over the fingers.

On the merged netlists the loop_pm row still meets its limit of 60 degrees at all nine points,
but with 0.8 degrees to spare at ff, -40 C (60.81 degrees), where signoff's extraction leaves
3.9 degrees. The nine points took 182 CPU s in one signoff sim run on one core, 20 s a run on
average.

opamp_levels and startup ran once each at tt, 27 C on both netlists.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figures on the merged netlists
     - CPU, merged
     - CPU, signoff's extraction
   * - opamp_levels
     - core_gain_db 73.573 and core_gain_swing_db 72.145 (signoff's: 73.573 and 72.145)
     - 13.8 s
     - 14.1 s
   * - startup
     - cm_err_mv 10.363 and pair_tail_ua 2.5838 (signoff's: 11.041 and 2.5837)
     - 174.5 s
     - 191.8 s

The start-up bench also holds the clock generator, sampler and capacitor DAC from their
schematics, and the merged cells saved 9% of its CPU. Its cm_err_mv moved by 0.7 mV against a
limit of 25 mV.

Netlist
-------

.. list-table::
   :header-rows: 1

   * - Block
     - PSP devices
     - Count in the converter
   * - artpipe_sampler
     - 72
     - 6
   * - artpipe_capdac
     - 92
     - 6
   * - artpipe_opamp (OTA, pair, CMFB)
     - 45
     - 6
   * - artpipe_comparator
     - 29
     - 15
   * - artpipe_clkgen
     - 116
     - 1
   * - artpipe_bias
     - 50
     - 1
   * - artpipe_adc in all
     - 1,855
     -

The counts were taken from the netlist of the timed run below by expanding every subcircuit,
standard cells included. The bias block has since grown from 19 to 50 devices (PTAT reference,
replica and its amplifier, commit aa07e4f), counted from its schematic.

Runs
----

.. list-table::
   :header-rows: 1

   * - Run
     - Simulated
     - CPU time
     - Per clock period
   * - tt, 12-point ramp, trapezoidal, reltol 1e-3, 0.5 ns step ceiling
     - 24 periods
     - 16.8 min
     - 42 s
   * - the same with reltol 2e-3 and a 1 ns step ceiling
     - 24 periods
     - 16.5 min
     - 41 s
   * - tt, 64-point ramp (the ramp bench of the sign-off run)
     - 76 periods
     - about 55 min
     - 43 s

About 400 time points fall in each clock period, nearly all within 3 ns of the two clock edges,
where the clock generator, the bootstrap drivers, the comparators and the reference switches
switch one after another. At about 10 us per PSP device and Newton iteration, each period costs
about 40 s.

The 64-point runs of the sign-off run on commit 7b76b39 ran side by side on eight cores and took
51 to 55 minutes each (ramp at tt, ss and ff, sine and the 40 MS/s ramp at tt). Their records
hold the accepted time points: 30,766 for the ramp at tt, 30,089 at ss and 29,360 at ff, and
30,856 for the sine. That whole run
took 77.5 minutes of wall time and 460 CPU minutes, against a CI aim of 30 and a limit of 60.

A 64-point run misses the 25-minute budget by about a factor of two. The converter benches
therefore allow 80 minutes in the sign-off configuration, and the miss stands in the pending list.
Looser tolerances gained little (second row), so further savings must come from fewer devices
(the comparators hold a fifth of them) or fewer switching events per edge.

Sign-off runs with drawn cells
------------------------------

The sign-off starts its runs in the order of its rows, and the locked rows put the op-amp's
180 mismatch runs, mdac_step and startup ahead of the converter rows. The converter runs
therefore start about a quarter of an hour into the run and decide its length.

.. list-table::
   :header-rows: 1

   * - Run
     - Cells extracted in the converter configuration
     - Converter runs
     - Wall time of .ci/run
   * - CI run of commit bf8da97 (clean clone, empty HOME)
     - all six drawn cells
     - started 35 minutes in; every one was stopped by its 80-minute allowance, unfinished
     - about 125 minutes with the analog configuration run after it; the run was ended by hand
       during that configuration
   * - CI run of commit d762938 (clean clone, empty HOME)
     - artpipe_ota, artpipe_negres, artpipe_cmfb
     - started 23 minutes in and took 66 CPU minutes each
     - 93 minutes (both configurations side by side), against the plan's 60 and CI's limit of 120
   * - CI run of commit 507fe4c (clean clone, empty HOME)
     - artpipe_ota, artpipe_negres, artpipe_cmfb, signoff's extraction
     - started 36 minutes in and took 35 to 36 minutes each
     - 74 minutes
   * - CI run of commit 8ba0023 (clean clone, empty HOME)
     - artpipe_ota, artpipe_negres, artpipe_cmfb, merged extraction of make pex
     - started at once (converter rows first in the locked file) and took 16 to 18 minutes each
     - 24 minutes

The extracted sampler and capacitor DAC carry about 730 coupling capacitors a stage, most under
1 fF, against about 250 for the op-amp's cells. With all six extracted the converter runs passed
73 CPU minutes where the schematic runs of the first cut took 51 to 55.

Converter run time
------------------

We profiled the ramp deck at tt with the drawn op-amp cells extracted, on a copy cut to 8
conversions (20 clock periods, with the same six periods of start-up and six of tail), with
``rusage all`` after the transient. The copy ran in one ngspice thread on the shared machine,
where the CPU time of one run moves by about 10% with the load of the other jobs, so the count of
Newton iterations is the better measure of a change.

In the unchanged deck the time goes as follows:

- Device evaluation takes 1,063 s of the 1,251 s of analysis, and factoring and solving with
  Sparse 1.3 take 145 s. Each Newton iteration on the 8,111 equations costs about 28 ms, nearly
  all of it in the PSP devices.
- About 400 time points are accepted in each clock period, and 2,890 of the 10,830 points tried
  are rejected. Three quarters of the accepted points lie in the 2 ns after each clock edge, at a
  median step of 15 ps. The 0.5 ns step ceiling sets the rest.
- Any XSPICE device makes ngspice lower trtol from 7 to 1 for the whole circuit, and every run
  prints "Reducing trtol to 1 for xspice 'A' devices". The bridges and d_cosim cost little
  beyond that: the copy without them needed 19,658 iterations at trtol 7, against 19,900 with
  them and ``set xtrtol=7``.

.. list-table::
   :header-rows: 1

   * - Short copy at tt
     - Time points (rejected)
     - Iterations
     - CPU
     - power_mw
   * - unchanged deck
     - 10,830 (2,890)
     - 38,179
     - 1,254 s
     - 5.12971
   * - ``.options klu``
     - 10,830 (2,890)
     - 38,179
     - 1,126 s
     - 5.12971
   * - KLU, 2 ns step ceiling
     - 10,445 (2,946)
     - 37,180
     - 1,226 s
     - 5.13294
   * - KLU, ``set xtrtol=7``
     - 4,873 (972)
     - 19,900
     - 631 s
     - 5.13019
   * - KLU, trtol 7, 2 ns step ceiling
     - 4,404 (1,039)
     - 18,478
     - 638 s
     - 5.13269
   * - KLU, trtol 7, 2 ns step ceiling, reltol 2e-3
     - 3,167 (647)
     - 15,898
     - 506 s
     - 5.13084
   * - KLU, trtol 7 by default, bridges and d_cosim removed (profile only)
     - 4,823 (964)
     - 19,658
     - 620 s
     - 5.12968

Every row with the correction logic in place gave the same eight codes, each equal to the ideal
code. The deck now runs with
``.options klu`` and ``set xtrtol=7``. KLU keeps the time points and iterations to the last digit
and saves about a tenth of the CPU time. trtol 7 halves both, moves the sample instants by about
1 ps and power by 0.01%.

We left out two candidates:

- A 2 ns step ceiling saved 7% of the iterations at tt, but the ss run then stopped with
  "timestep too small" at 4 ns to 6 ns, during the supply ramp. The start-up from zero at ss,
  -40 C needs the 0.5 ns ceiling.
- reltol 2e-3 saved another 14% of the iterations and kept the eight codes, but it doubles the
  Newton tolerance on every node (1 mV at 0.5 V). It stays at 1e-3 until full ramps at every
  corner show the same codes with it.

A third cut loosened the absolute tolerances, ``abstol=1e-10 vntol=1e-5`` (a hundred and ten
times the defaults), which leaves the relative tolerance that sets the residues alone. On the
same 8-conversion copy at tt, on the circuits of commit 54394ad with the stacked kick pair, it
took 638 CPU s against 659 s for the unchanged deck run beside it (signoff sim, CPU of the
simulation, the co-simulated logic and the code script together), 3% less, with the same
max_err_lsb (1) and power (4.9660 against 4.9659 mW). It was not taken into the deck.

Three cuts are thus recorded: looser relative tolerance and a longer step ceiling, KLU with trtol
7, and looser absolute tolerances. Only the second saved much, and on signoff's extraction of
the op-amp's cells a 64-point run still missed the 25-minute budget by about a third. On the
merged extraction it is within it (CI run of commit 8ba0023, at the end of this note).

.. list-table::
   :header-rows: 1

   * - 64-point ramp, KLU and trtol 7
     - CPU (signoff sim)
     - Accepted time points
     - max_err_lsb
     - power_mw
   * - tt
     - 33.3 min
     - 14,900
     - 0
     - 5.141
   * - ss
     - 32.8 min
     - 14,488
     - 1
     - 4.5369

Both runs match the figures of the CI run of commit d762938 (0 and 1 LSB, 5.14 mW), and both
ran side by side with other jobs on the machine. On signoff's extraction a run missed the
25-minute budget by about a third. What was left was device evaluation at the clock edges,
where the clock generator's standard cells, the bootstrapped switches and the comparators switch
one after another with edges of a few tens of picoseconds.

In the CI run of commit aa07e4f the five converter runs started 43 minutes in, after the op-amp
mismatch and start-up runs, and each took about 43 CPU minutes, with other jobs on the
machine for part of that time. The whole .ci/run took 96 minutes of wall time. That run's ramp at
ss gave 30 LSB, against the 1 LSB of the two runs above on earlier circuits, because the bias
started slowly (design failures note, Slow bias start-up at ss, -40 C). The CI run of commit
692820b took 88 minutes of wall time (5292 s) with the same result. With the start-up kick in
the bias block, a signoff sim of the ramp at ss alone took 37.1 CPU minutes, beside opamp_ac's
mismatch runs on seven cores for its first ten minutes, and gave 1 LSB and 4.374 mW.

The CI run of commit ab9137e took 91 minutes of wall time (07:34 to 09:05), with two extra
converter runs (signoff sim of the ramp at tt and ff) on the machine for its first 35 minutes.
Its five converter runs started 41 minutes in and ended 46 to 48 minutes later; the converter
configuration's spec check took 5283 s and the analog configuration about 8 minutes after it.
The ramp gave 1 LSB at tt, ss and ff, and ramp_40 1 LSB at tt.

The CI run of commit 507fe4c took 74 minutes of wall time (12:22 to 13:37), with nothing else on
the machine. Its five converter runs started 36 minutes in and ended 35 to 36 minutes later; the
converter configuration's spec check took 4299 s and the analog configuration's 362 s. The
ramp gave 1 LSB at tt, ss and ff, and ramp_40 1 LSB at tt. The run misses the plan's 60 minutes
by 14 and keeps 46 minutes from CI's limit of 120; the converter cut's three attempts are
recorded above.

The CI run of commit 8ba0023 took 24 minutes of wall time (23:34:36 to 23:59:02), with nothing
else on the machine. The locked file now lists the converter rows first, so the five converter
runs started 14 s in; on the merged extraction of the op-amp's cells they took 16.0 (ramp at ff)
to 17.9 minutes (ramp at ss), each in one ngspice thread with up to eight runs side by side,
within the 25-minute budget of a converter run. The converter configuration's spec check took
1427 s and the analog configuration's 250 s, side by side. The ramp gave 1 LSB at tt, ss and ff,
ramp_40 and sine_tt 1 LSB at tt, and power 5.016 mW at tt. The CI run of commit bd3ba19 before it
ended in 27 minutes with the startup run at tt, 125 C and the ramp at ff stopped on a time step
(design failures note, Runs stopped on a time step after the tail reference change).

The CI run of commit 05a1efc took 37 minutes of wall time (03:25:39 to 04:02:44), with nothing
else on the machine. Its five converter runs started 20 s in and took 24.1 (ramp at ff) to 25.2
minutes (ramp at ss) for the transistor runs, with gear integration (below); the ramp bench's
model part took 45 s more at each corner. The converter configuration's spec check took 2101 s
and the analog configuration's 259 s, side by side. The 33 model bench runs took 47 s to 93 s
each (47 s to 58 s at the nominal corners), the flow 91 s and the logic bench 1 s. The ramp gave 1 LSB at tt,
ss and ff, ramp_40 and sine_tt 1 LSB at tt, and power 5.015 mW at tt.

The CI run of commit 2d5fc8b, which after 05a1efc changes the worst-case pick that two scripts
share, the make model target, the datasheet script's plot settings and the documents, took 35 minutes of wall time (04:09:36 to 04:44:41) and gave the same figures.
Its transistor runs took 22.4 to 24.5 minutes and the ramp at ss 25.3 minutes in all.

Gear integration in the converter runs
--------------------------------------

The converter decks integrate with gear at reltol 1e-3 since commit 05a1efc (design failures
note, Converter time step). Scratch copies of the ss ramp deck of commit 8ace25d, run one thread
each, six side by side:

.. list-table::
   :header-rows: 1

   * - Integration and solver
     - Runs
     - CPU a run
     - Result
   * - trapezoidal, KLU
     - 4 (two with the C library's FMA paths off, two of those with a 1e15 ohm rshunt)
     - 19.4 to 19.9 minutes where the run ended
     - one stopped on a time step at 7.13 ns; three gave 1 LSB
   * - gear, KLU
     - 4 (the same four variants)
     - 26.3 to 27.6 minutes
     - all four gave 1 LSB
   * - trapezoidal, Sparse 1.3
     - 2 (FMA paths on and off)
     - 18.1 and 18.9 minutes
     - both gave 1 LSB

With gear and the FMA paths off, the ramp at tt and ff, sine_tt and ramp_40 each gave 1 LSB
(signoff sim on the circuits of commit 8ace25d, four runs side by side in 20 to 22 minutes of
wall time). Sparse 1.3 ran faster than KLU here and passed both of its runs, but two runs are
fewer than the four that gear passed, so gear was taken.

Model benches
-------------

The model bench and the ramp bench's model part run five block decks at the run's corner and
mismatch sample, then the model in Icarus, which takes under a second for a 4,454-point ramp or
a 4,096-point sine.

.. list-table::
   :header-rows: 1

   * - Block deck
     - CPU at tt
     - CPU at ss
   * - transfer (six op-amp loops, 41-point DC sweeps)
     - 5.3 s
     - 8.8 s
   * - capratio (six capacitor DACs, AC)
     - 2.7 s
     - 4.1 s
   * - thresholds (fifteen comparators, eleven bisection runs)
     - 16.7 s
     - 27.7 s
   * - settling (one stage, three warm-up cycles and one step)
     - 16.6 s
     - 17.3 s
   * - noise (.noise of one amplify loop)
     - 2.7 s
     - 3.3 s

These were measured one deck at a time by the block decks' runner on the shared machine, where
the same deck varied by up to 60% between runs. A whole model bench run at tt took 70 s of wall
time in one thread (signoff sim, outside CI). The 30 ss mismatch samples of signoff sim with
eight runs side by side took 2,300 CPU s, 77 s a run with signoff's own work, against the
2-minute budget. In one of those 30 samples a trapezoidal bisection run stopped on a time step,
and the deck repeated it with gear at a 0.1 ns ceiling; in a first set of 30 samples before that
repeat was added, sample 12 stopped the bench the same way.

The flow script ran in 77 s to 96 s of wall time, nearly all of it CPU, in four runs on one core.
