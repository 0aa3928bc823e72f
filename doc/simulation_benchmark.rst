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
     - 38 s, of which about 3 s in each of eight operating points (dynamic gmin stepping every time)
     - 20 s
     - signoff sim at tt, 27 C, extracted cells
   * - opamp_levels
     - 9
     - about 13 s
     - 
     - signoff sim, nine points on 8 cores in 26 s of wall time
   * - opamp_headroom
     - 9, with --schematic only
     - about 3 s
     - 
     - signoff sim --schematic, nine points in 6.5 s of wall time
   * - startup
     - 9
     - 3.3 min with trapezoidal integration at reltol 1e-3 and a 0.5 ns step ceiling; 10 min with
       gear at reltol 1e-4 and a 0.1 ns ceiling
     - 3 min
     - signoff sim at tt, 27 C, extracted cells
   * - mdac_step
     - 9 here and 3 in the analog configuration
     - 3.8 min with trapezoidal integration at reltol 1e-3 and a 0.1 ns step; about 8 min with
       gear at reltol 1e-4 and a 50 ps step, which gave 0.066 mV against 0.063 mV
     - 
     - signoff sim of the analog configuration at tt; the CI run of commit bf8da97 for the gear figure
   * - bias_startup
     - 9
     - about 4 s for both ramps
     - 
     - signoff sim, nine points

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
     - 19
     - 1
   * - artpipe_adc in all
     - 1,824
     -

The counts were taken from the netlist of the timed run below by expanding every subcircuit,
standard cells included.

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

The extracted sampler and capacitor DAC carry about 730 coupling capacitors a stage, most under
1 fF, against about 250 for the op-amp's cells. With all six extracted the converter runs passed
73 CPU minutes where the schematic runs of the first cut took 51 to 55.

