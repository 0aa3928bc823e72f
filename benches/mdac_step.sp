mdac_step: residue settling of one stage after a 0.5 V step, D forced to -1, 0 and +1

.param period = 33.333n
.param step_case = 1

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
Xbias iref vbn vbnc vbp vbpc vcmi vcmr vptn vptp vdda 0 artpipe_bias
Xladder vrefp vrefn t2 t3 t4 t5 t6 0 artpipe_ladder

* CLOCK
* Three full cycles, then the amplify phase is stretched so that the residue reaches its final value.
VCLK clk_source 0 pwl(0 0 {0.5 * period} 0 {0.5 * period + 100p} {vdd}
+ {period} {vdd} {period + 100p} 0 {1.5 * period} 0 {1.5 * period + 100p} {vdd}
+ {2 * period} {vdd} {2 * period + 100p} 0 {2.5 * period} 0 {2.5 * period + 100p} {vdd}
+ {3 * period} {vdd} {3 * period + 100p} 0)
Rclk clk_source clk 50
Xclkgen clk p1 p1b p1e p1eb p2 p2b p2e p2eb s1 s2 vddd 0 artpipe_clkgen

* INPUT
* Case 1 is D = +1 from +0.5 V, case 2 is D = 0 from +0.25 V, case 3 is D = -1 from -0.5 V, so
* every case steps the residue by 0.5 V.
.param vin = {step_case == 1 ? 0.5 : (step_case == 2 ? 0.25 : -0.5)}
VINP inp_source 0 {0.5 + vin / 2}
VINN inn_source 0 {0.5 - vin / 2}
Rinp inp_source inp 25
Rinn inn_source inn 25

* FORCED DECISION
VDHI dhi 0 {step_case == 1 ? vdd : 0}
VDLO dlo 0 {step_case == 3 ? vdd : 0}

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

.csparam stretch = {3 * period}

* Trapezoidal integration at the default tolerance, with a 0.1 ns ceiling, keeps three cases near
* 3 CPU minutes; the settling error it reads is about a hundredth of the 2 mV row.
.options method=trap reltol=1e-3

.control
set num_threads=1
save outp outn p2 clk

* STEPS
let worst = 0
let cases = 0
foreach step_case 1 2 3
  alterparam step_case = $step_case
  reset
  tran 0.1n 165n uic
  let half = maximum(v(clk)) / 2
  meas tran amplify when v(p2)=$&half rise=1 td=$&stretch
  let settle_at = amplify + 13n
  let final_at = amplify + 60n
  let early_at = amplify + 4n
  let mid_at = amplify + 8n
  let residue = v(outp) - v(outn)
  meas tran residue_13 find residue at=$&settle_at
  meas tran residue_final find residue at=$&final_at
  meas tran residue_4 find residue at=$&early_at
  meas tran residue_8 find residue at=$&mid_at
  let error_mv = abs(residue_13 - residue_final) * 1000
  let residue_mv = residue_final * 1000
  let tau_ns = 4 / ln(abs(residue_4 - residue_final) / abs(residue_8 - residue_final))
  echo "residue_mv_$step_case = $&residue_mv"
  echo "err_mv_$step_case = $&error_mv"
  echo "tau_ns_$step_case = $&tau_ns"
  if error_mv gt worst
    let worst = error_mv
  end
  let cases = cases + 1
end

* Every case must have run for the worst to stand.
if cases eq 3
  let err_mv = worst
  echo "err_mv = $&err_mv"
end
.endc
.end
