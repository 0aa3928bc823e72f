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

Every run is signoff sim without mismatch samples, with the drawn op-amp cells extracted except
where a row says schematic. The first two crossed runs (commit bf8da97, whose CMFB still held a
90 fF divider capacitor) are superseded. The figures below come from later runs:

- Run B, the third crossed run, of every bench on the circuits of commit b1ee0e9 with the
  comparator of commit c998a44. The pair's tail reference was resized while it ran, which moves
  the pair figures, so those were run again in run C.
- Run C, of opamp_ac and startup on the circuits of commit aa07e4f.
- Run D, of the comparator bench at ff_wcs after its start from the metastable point was mended
  (the comparator of commit c998a44, the bench of commit f3931d2).
- Run E, of opamp_ac, startup, mdac_step and bias_startup on the circuits of commit 97a8040, after
  the bias block's stacked kick pair and its capacitor on VBPC (signoff sim of the crossed
  configuration on seven cores, outside CI). opamp_levels, the comparator, clock generator and
  flash benches and the two schematic runs were not rerun; of their circuits only the bias block
  changed since run B, by the kick pair and the capacitor.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst of six
     - Where
     - Result
     - Run
   * - dc_gain
     - 60 dB
     - 79.6 dB
     - ff_lowv_hot
     - met
     - E
   * - loop_pm
     - 60 deg
     - 65.4 deg
     - ff_lowv_hot
     - met
     - E
   * - cm_loop_pm
     - 45 deg
     - 56.3 deg
     - ss_bcs
     - met
     - E
   * - no_latch
     - above 0 uS
     - 10.9 uS
     - ff_wcs
     - met
     - E
   * - pair_cancel
     - 50% to 90%
     - 61.4% to 77.5%
     - ss_bcs, ff_wcs
     - met
     - E
   * - settling
     - 2 mV
     - 0.241 mV
     - ff_wcs
     - met
     - E
   * - startup
     - 25 mV
     - 10.7 mV
     - fs
     - met
     - E
   * - pair_startup
     - 0.5 uA
     - 1.84 uA
     - ss_bcs
     - met
     - E
   * - bias_startup
     - 0.5 uA
     - 2.01 uA
     - ss_highv_cold
     - met
     - E
   * - core_gain
     - 62 dB
     - 66.5 dB
     - ff_lowv_hot
     - met
     - B
   * - core_gain_swing
     - 56 dB
     - 63.8 dB
     - ff_lowv_hot
     - met
     - B
   * - opamp_headroom (schematic)
     - 50 mV
     - -162.2 mV
     - ff_wcs
     - missed at every corner, as in the sign-off corners
     - B
   * - sampler_overdrive (schematic)
     - 300 mV
     - 351 mV
     - ss_bcs
     - met
     - B
   * - sampler_tracking (schematic)
     - 40 ps
     - 23.9 ps
     - ss_bcs
     - met
     - B
   * - comparator_decision
     - 0.8 ns
     - 0.763 ns at ss_bcs; 0.224 ns at ff_wcs
     - ss_bcs
     - met at the six corners; at ff_wcs the bench first stopped on a time step (see What failed)
     - B; D at ff_wcs
   * - clock_gap_12, clock_gap_21
     - 0.3 ns to 1.0 ns
     - 0.408 ns to 0.942 ns
     - ff_wcs, ss_bcs
     - met
     - B
   * - clock_lead
     - 0.3 ns to 0.8 ns
     - 0.412 ns to 0.658 ns
     - ff_wcs, ss_bcs
     - met
     - B
   * - flash_thresholds
     - 220 mV to 280 mV
     - 246.4 mV to 254.4 mV
     - ss_bcs, ff_wcs
     - met
     - B

What failed
-----------

- opamp_headroom misses at all six corners, as at the nine sign-off points (design failures note,
  Headroom).
- The comparator bench at ff_wcs stopped on a time step reported at node vrefp, 1.9 ns into one
  trip-search run and before its first strobe; the first comparator stopped there the same way.
  The run started from the output latch's metastable operating point and resolved from it on its
  own. The bench now starts from a held state of the latch (design failures note, Run stopped at
  ff, 1.32 V, 125 C with wcs passives), and run D gives 0.224 ns and a 23.8 mV offset there, both
  met.

What the earlier runs found and what became of it:

- startup at the hot ff corners (69.2 mV at ff_wcs, 47.7 mV at ff_lowv_hot) came from the
  replica reference's offset. The replica now works every device at its own drain voltage, and
  run C gives 11.0 mV at ff_wcs and 1.1 mV at ff_lowv_hot.
- settling at ss_bcs (7.71 mV) came from the CMFB's divider capacitor, since removed; run B gives
  0.015 mV there.
- cm_loop_pm at ss_bcs passed with 0.7 degrees to spare with the divider; the redrawn OTA gives
  53.2 degrees there.
