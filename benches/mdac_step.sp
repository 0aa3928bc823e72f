mdac_step: residue settling of one stage after a 0.5 V step from the opposite residue, D forced to -1, 0 and +1

.param period = 33.333n
.param half = {period / 2}

* Normal cycles before the first step, so that the bias and the output common mode have settled.
* A run with check = 1 adds 20 more and prints how far each level moves over them.
.param settle_cycles = 18
.param check = 0
.param cycles = {settle_cycles + 20 * check}

* Each case samples the opposite input, amplifies it with the opposite decision, then samples its
* own input and amplifies it for a stretched phase.
.param stretch = 40n
.param span = {period + half + stretch}
.param start1 = {cycles * period + half}
.param start2 = {start1 + span}
.param start3 = {start2 + span}
.param finish = {start3 + span}

* Case 1 is D = +1 from +0.5 V, case 2 is D = 0 from +0.25 V, case 3 is D = -1 from -0.5 V.
.param vin1 = 0.5
.param vin2 = 0.25
.param vin3 = -0.5
.param hi1 = {vdd}
.param lo1 = 0
.param hi2 = 0
.param lo2 = 0
.param hi3 = 0
.param lo3 = {vdd}

* SUPPLIES, REFERENCES AND BIAS
* Supplies ramp from zero, because the switched-capacitor loops hold no charge in a DC solution.
VDDA vdda 0 pwl(0 0 10n {vdd})
VDDD vddd 0 pwl(0 0 10n {vdd})
VREFP vrefp_source 0 0.75
Rvrefp vrefp_source vrefp 2
Cvrefp vrefp 0 100p
VREFN vrefn_source 0 0.25
Rvrefn vrefn_source vrefn 2
Cvrefn vrefn 0 100p
VVCM vcm_source 0 0.5
Rvcm vcm_source vcm 20
Cvcm vcm 0 100p
IIREF vdda iref 20u
Xbias iref vbn vbnc vbp vbpc vcmi vcmr vcmr vptn vptp vdda 0 artpipe_bias
Xladder vrefp vrefn t2 t3 t4 t5 t6 0 artpipe_ladder

* CLOCK
* A pulse train for the settling cycles, then the three cases in series with it.
VCLKRUN clk_run 0 pulse(0 {vdd} {half} 100p 100p {half - 100p} {period} {cycles})
VCLKSTEP clk_source clk_run pwl(0 0
+ {start1} 0 {start1 + 100p} {vdd} {start1 + half} {vdd} {start1 + half + 100p} 0
+ {start1 + period} 0 {start1 + period + 100p} {vdd} {start1 + period + half} {vdd} {start1 + period + half + 100p} 0
+ {start2} 0 {start2 + 100p} {vdd} {start2 + half} {vdd} {start2 + half + 100p} 0
+ {start2 + period} 0 {start2 + period + 100p} {vdd} {start2 + period + half} {vdd} {start2 + period + half + 100p} 0
+ {start3} 0 {start3 + 100p} {vdd} {start3 + half} {vdd} {start3 + half + 100p} 0
+ {start3 + period} 0 {start3 + period + 100p} {vdd} {start3 + period + half} {vdd} {start3 + period + half + 100p} 0)
Rclk clk_source clk 50
Xclkgen clk p1 p1b p1e p1eb p2 p2b p2e p2eb s1 s2 vddd 0 artpipe_clkgen

* INPUT
* The input moves 2 ns into an amplify phase, while the input switches are open.
VIN vin_source 0 pwl(0 {-vin1}
+ {start1 + half + 2n} {-vin1} {start1 + half + 2.1n} {vin1}
+ {start1 + period + half + 2n} {vin1} {start1 + period + half + 2.1n} {-vin2}
+ {start2 + half + 2n} {-vin2} {start2 + half + 2.1n} {vin2}
+ {start2 + period + half + 2n} {vin2} {start2 + period + half + 2.1n} {-vin3}
+ {start3 + half + 2n} {-vin3} {start3 + half + 2.1n} {vin3})
BINP inp_source 0 v = 0.5 + v(vin_source) / 2
BINN inn_source 0 v = 0.5 - v(vin_source) / 2
Rinp inp_source inp 25
Rinn inn_source inn 25

* FORCED DECISION
* The decision moves 2 ns into a sampling phase, while the reference gating is closed. Each case
* first takes the opposite decision, so the amplify phase before its step ends at the opposite residue.
VDHI dhi 0 pwl(0 {hi3}
+ {start1 + 2n} {hi3} {start1 + 2.1n} {hi3}
+ {start1 + period + 2n} {hi3} {start1 + period + 2.1n} {hi1}
+ {start2 + 2n} {hi1} {start2 + 2.1n} {hi2}
+ {start2 + period + 2n} {hi2} {start2 + period + 2.1n} {hi2}
+ {start3 + 2n} {hi2} {start3 + 2.1n} {hi1}
+ {start3 + period + 2n} {hi1} {start3 + period + 2.1n} {hi3})
VDLO dlo 0 pwl(0 {lo3}
+ {start1 + 2n} {lo3} {start1 + 2.1n} {lo3}
+ {start1 + period + 2n} {lo3} {start1 + period + 2.1n} {lo1}
+ {start2 + 2n} {lo1} {start2 + 2.1n} {lo2}
+ {start2 + period + 2n} {lo2} {start2 + period + 2.1n} {lo2}
+ {start3 + 2n} {lo2} {start3 + 2.1n} {lo1}
+ {start3 + period + 2n} {lo1} {start3 + period + 2.1n} {lo3})

* STAGE UNDER TEST
.include $ROOT/spice/artpipe_opamp.sp
.include $ROOT/spice/artpipe_mdac.sp
.include $ROOT/spice/artpipe_bias.sp
.include $ROOT/spice/artpipe_ladder.sp
.include $ROOT/spice/artpipe_clkgen.sp
.include $ROOT/spice/artpipe_comparator.sp
Xsampler inp inn bspa bspb bsna bsnb bfp bfn topp topn vcmi p1 p1b p1e p1eb vdda 0 artpipe_sampler
Xcapdac topp topn bspa bspb bsna bsnb bfp bfn outp outn vrefp vrefn dhi dlo p1 p2 p2b vdda 0 artpipe_capdac
Xopamp topn topp outp outn vcm vbn vbnc vbp vbpc vcmr vptn vptp p1 p1b p2 p2b vdda 0 artpipe_opamp
Xwtopp topp 0 cparasitic c=10f
Xwtopn topn 0 cparasitic c=10f
Xwoutp outp 0 cparasitic c=20f
Xwoutn outn 0 cparasitic c=20f

* NEXT STAGE AS LOAD
Xnext outp outn nextp nextn vrefp vrefn vcm t5 t3 vbn vbnc vbp vbpc vcmi vcmr vptn vptp
+ p2 p2b p2e p2eb p1 p1b s2 nhi nlo vdda 0 artpipe_mdac
Xwnextp nextp 0 cparasitic c=300f
Xwnextn nextn 0 cparasitic c=300f

.csparam check = {check}
.csparam stretch = {stretch}
.csparam period = {period}
.csparam half = {half}
.csparam start1 = {start1}
.csparam start2 = {start2}
.csparam start3 = {start3}
.csparam finish = {finish}
.csparam settled_at = {settle_cycles * period + half - 1n}
.csparam settled_from = {settle_cycles * period + half - 1n - period}
.csparam later_at = {start1 - 1n}
.csparam later_from = {start1 - 1n - period}

* Trapezoidal integration at the default tolerance with a 0.2 ns step ceiling keeps a run under
* 5 CPU minutes. Against a 0.1 ns ceiling it read the settling error within 0.003 mV on the drawn
* stage at tt, 125 C, and took 3.6 CPU minutes against 5.7. Against gear at reltol 1e-4 with a
* 0.1 ns ceiling at ff, 27 C it read err_mv within 0.002 mV and the residues within 0.03 mV
* (2.0 CPU minutes against 5.6), but the common-mode figures 4 mV to 6 mV low and the overshoot
* about 3 mV low.
.options method=trap reltol=1e-3

.control
set num_threads=1
save outp outn p2 clk vbpc vptp

* SETTLED LEVELS
* Each level's mean over the clock period before the first step, against its mean over the period
* 20 cycles on, with gear integration at reltol 1e-4 and a 0.1 ns step ceiling. With the settling
* run's trapezoidal integration the common mode at ff, 27 C wandered by up to 2.6 mV from one
* cycle to the next with no trend and sat about 6 mV below the gear run's level; with gear it
* moved 0.15 mV over the 20 cycles.
if check > 0
  option method=gear reltol=1e-4
  tran 0.05n $&start1 0 0.1n uic
  let cm = (v(outp) + v(outn)) / 2
  meas tran vbpc_settled avg v(vbpc) from=$&settled_from to=$&settled_at
  meas tran vbpc_later avg v(vbpc) from=$&later_from to=$&later_at
  meas tran vptp_settled avg v(vptp) from=$&settled_from to=$&settled_at
  meas tran vptp_later avg v(vptp) from=$&later_from to=$&later_at
  meas tran cm_settled avg cm from=$&settled_from to=$&settled_at
  meas tran cm_later avg cm from=$&later_from to=$&later_at
  let vbpc_move_mv = 1000 * (vbpc_later - vbpc_settled)
  let vptp_move_mv = 1000 * (vptp_later - vptp_settled)
  let cm_move_mv = 1000 * (cm_later - cm_settled)
  echo "vbpc_move_mv = $&vbpc_move_mv"
  echo "vptp_move_mv = $&vptp_move_mv"
  echo "cm_move_mv = $&cm_move_mv"
else
  tran 0.1n $&finish 0 0.2n uic
  let residue = v(outp) - v(outn)
  let cm = (v(outp) + v(outn)) / 2
  set wr_singlescale
  set wr_vecnames
  wrdata residue.txt residue cm v(p2)
  let clock_half = maximum(v(clk)) / 2

  * STEPS
  * Each step is p2 rising after the case's own sample. The final value is read just before the
  * next sampling phase, and the error is the largest against it from 13 ns after the step on.
  let worst = 0
  let done = 0
  let starts = vector(3)
  let starts[0] = $&start1
  let starts[1] = $&start2
  let starts[2] = $&start3
  let ideal = vector(3)
  let ideal[0] = 0.5
  let ideal[1] = 0.5
  let ideal[2] = -0.5
  let direction = vector(3)
  let direction[0] = 1
  let direction[1] = 1
  let direction[2] = -1
  let index = 0
  foreach step_case 1 2 3
    let from = starts[index] + period + half
    let until = starts[index] + period + half + 0.5 * half
    let last = from + $&stretch - 0.5n
    meas tran amplify_$step_case when v(p2)=clock_half rise=1 from=$&from to=$&until
    let step_at = amplify_$step_case
    let window_at = step_at + 13n
    let dip_until = step_at + 5n
    let at_10 = step_at + 10.5n
    let at_15 = step_at + 15n
    meas tran final_$step_case find residue at=$&last
    meas tran cm_final_$step_case find cm at=$&last
    let final = final_$step_case
    let cm_final = cm_final_$step_case
    let error = abs(residue - final)
    let above = direction[index] * (residue - final)
    meas tran err_$step_case max error from=$&window_at to=$&last
    meas tran over_$step_case max above from=$&step_at to=$&last
    meas tran cm_low_$step_case min cm from=$&step_at to=$&dip_until
    meas tran r10_$step_case find residue at=$&at_10
    meas tran r13_$step_case find residue at=$&window_at
    meas tran r15_$step_case find residue at=$&at_15
    meas tran bpc13_$step_case find v(vbpc) at=$&window_at
    meas tran bpcend_$step_case find v(vbpc) at=$&last
    meas tran ptp13_$step_case find v(vptp) at=$&window_at
    meas tran ptpend_$step_case find v(vptp) at=$&last
    meas tran cm13_$step_case find cm at=$&window_at
    let error_mv = 1000 * err_$step_case
    let residue_mv = 1000 * final
    let residue_err_mv = 1000 * (final - ideal[index])
    let overshoot_mv = 1000 * over_$step_case
    let cm_dip_mv = 1000 * (cm_final - cm_low_$step_case)
    let cm_mv = 1000 * cm_final
    let err10_mv = 1000 * (r10_$step_case - final)
    let err13_mv = 1000 * (r13_$step_case - final)
    let err15_mv = 1000 * (r15_$step_case - final)
    let vbpc_drift_mv = 1000 * (bpcend_$step_case - bpc13_$step_case)
    let vptp_drift_mv = 1000 * (ptpend_$step_case - ptp13_$step_case)
    let cm_drift_mv = 1000 * (cm_final - cm13_$step_case)
    echo "residue_mv_$step_case = $&residue_mv"
    echo "residue_err_mv_$step_case = $&residue_err_mv"
    echo "err_mv_$step_case = $&error_mv"
    echo "err10_mv_$step_case = $&err10_mv"
    echo "err13_mv_$step_case = $&err13_mv"
    echo "err15_mv_$step_case = $&err15_mv"
    echo "overshoot_mv_$step_case = $&overshoot_mv"
    echo "cm_dip_mv_$step_case = $&cm_dip_mv"
    echo "cm_mv_$step_case = $&cm_mv"
    echo "vbpc_drift_mv_$step_case = $&vbpc_drift_mv"
    echo "vptp_drift_mv_$step_case = $&vptp_drift_mv"
    echo "cm_drift_mv_$step_case = $&cm_drift_mv"
    if error_mv gt worst
      let worst = error_mv
    end
    let done = done + 1
    let index = index + 1
  end

  * Every case must have run for the worst to stand.
  if done eq 3
    let err_mv = worst
    echo "err_mv = $&err_mv"
  end
end
.endc
.end
