Crossed corners
===============

The sign-off holds every row at tt (1.2 V, 27 C), ss (1.08 V, -40 C, passives wcs) and ff
(1.32 V, 125 C, passives bcs). We also ran each block's shortest bench once at six corners that
the specification's ranges allow beyond those three. They are not part of CI. `make crossed`
writes their configuration (scripts/crossed_config.tcl) and reruns them.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Passives
   * - ff_lowv_hot
     - ff
     - 1.08 V
     - 125 C
     - bcs
   * - ss_highv_cold
     - ss
     - 1.32 V
     - -40 C
     - wcs
   * - sf, fs
     - sf, fs
     - 1.2 V
     - 27 C
     - typical
   * - ss_bcs
     - ss
     - 1.08 V
     - -40 C
     - bcs
   * - ff_wcs
     - ff
     - 1.32 V
     - 125 C
     - wcs

Runs
----

All runs are signoff sim on the circuits of commit bf8da97, without mismatch samples. That
commit's CMFB held a 90 fF capacitor from CMC to VSS, which was removed after these runs, so
the cm_loop_pm, settling and startup figures below belong to that variant. opamp_ac,
startup and mdac_step ran with the drawn cells extracted (the second crossed run, after the
CMFB's divider capacitor was drawn). comparator, clkgen, flash, bias_startup and opamp_levels
come from the first crossed run, whose CMFB layout did not yet hold that capacitor; none of their
figures depends on it except opamp_levels' core gain, by its CMFB load. sampler and
opamp_headroom read device operating points and ran with --schematic.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst of six
     - Where
     - Result
   * - dc_gain
     - 60 dB
     - 73.8 dB
     - ff_wcs
     - met
   * - loop_pm
     - 60 deg
     - 69.3 deg
     - ff_lowv_hot
     - met
   * - cm_loop_pm
     - 45 deg
     - 45.7 deg
     - ss_bcs
     - met, 0.7 deg to spare
   * - no_latch
     - above 0 uS
     - 10.0 uS
     - ff_lowv_hot
     - met
   * - pair_cancel
     - 50% to 90%
     - 64.5% to 83.2%
     - ff_wcs, ff_lowv_hot
     - met
   * - settling
     - 2 mV
     - 7.71 mV
     - ss_bcs
     - missed; the other five corners give 0.42 mV or less
   * - startup
     - 25 mV
     - 8.39 mV at ff_wcs, 3.46 mV at ff_lowv_hot
     - ff_wcs
     - met after the reference was rebuilt (rerun of these two corners on commit fbf7c6c); the
       first run gave 69.2 mV and 47.7 mV there and 16.5 mV or less at the other four
   * - pair_startup
     - 0.5 uA
     - 1.77 uA
     - ss_bcs
     - met
   * - bias_startup
     - 0.5 uA
     - 2.01 uA
     - ss_highv_cold
     - met
   * - core_gain
     - 62 dB
     - 62.4 dB
     - ff_lowv_hot
     - met
   * - core_gain_swing
     - 56 dB
     - 59.5 dB
     - ff_lowv_hot
     - met
   * - opamp_headroom (schematic)
     - 50 mV
     - -139.7 mV
     - ff_wcs
     - missed at every corner, as in the sign-off
   * - sampler_overdrive (schematic)
     - 300 mV
     - 351 mV
     - ss_bcs
     - met
   * - sampler_tracking (schematic)
     - 40 ps
     - 23.9 ps
     - ss_bcs
     - met
   * - comparator_decision
     - 0.8 ns
     - 1.29 ns at ss_bcs; no value at ff_wcs
     - ss_bcs
     - missed at ss_bcs, as at ss in the sign-off; at ff_wcs the bench stopped with "timestep too
       small" at node vrefp 2.1 ns into the run
   * - clock_gap_12, clock_gap_21
     - 0.3 ns to 1.0 ns
     - 0.408 ns to 0.942 ns
     - ff_wcs, ss_bcs
     - met
   * - clock_lead
     - 0.3 ns to 0.8 ns
     - 0.412 ns to 0.658 ns
     - ff_wcs, ss_bcs
     - met
   * - flash_thresholds
     - 220 mV to 280 mV
     - 246.4 mV to 252.4 mV
     - ss_bcs, ff_wcs
     - met

What failed
-----------

- settling at ss_bcs: the residue settled to 435 mV where 500 mV was due, in all three cases.
  The same happened at ss, -40 C in the sign-off of commit bf8da97, and it came from the 90 fF
  capacitor that the CMFB then had from CMC to VSS (design failures note, Common-mode loop margin
  lost after extraction). That capacitor was removed afterwards; the crossed corners were not
  rerun, so the case stays listed.
- startup at the hot ff corners: the replica CMFB reference's offset (design failures note,
  Output common mode hot at ff) grew with the supply at ff, 125 C. The reference was rebuilt
  with every replica device at its own drain voltage, and the rerun of both corners meets the
  row.
- comparator at ff_wcs: the bench's transient stopped on a time step at the reference node. The
  case is listed.
- cm_loop_pm at ss_bcs passed with 0.7 degrees to spare in that variant; without the capacitor
  the CM loop misses 45 degrees at ff in the sign-off corners already.
