late_decision: stage with its own comparators, input 0.1 mV above the upper threshold after a D = 0 sample

.param period = 33.333n
.param trip = 0.125
.param delta = 0.1m

* SUPPLIES, REFERENCES AND BIAS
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
* As in mdac_step: three full cycles, then a stretched amplify phase.
VCLK clk_source 0 pwl(0 0 {0.5 * period} 0 {0.5 * period + 100p} {vdd}
+ {period} {vdd} {period + 100p} 0 {1.5 * period} 0 {1.5 * period + 100p} {vdd}
+ {2 * period} {vdd} {2 * period + 100p} 0 {2.5 * period} 0 {2.5 * period + 100p} {vdd}
+ {3 * period} {vdd} {3 * period + 100p} 0)
Rclk clk_source clk 50
Xclkgen clk p1 p1b p1e p1eb p2 p2b p2e p2eb s1 s2 vddd 0 artpipe_clkgen

* INPUT
* Zero until the second amplify phase, so the comparators hold D = 0, then trip + delta for the
* last sample.
VINP inp_source 0 pwl(0 0.5 {2.2 * period} 0.5 {2.2 * period + 100p} {0.5 + (trip + delta) / 2})
VINN inn_source 0 pwl(0 0.5 {2.2 * period} 0.5 {2.2 * period + 100p} {0.5 - (trip + delta) / 2})
Rinp inp_source inp 25
Rinn inn_source inn 25

* STAGE UNDER TEST
.include $ROOT/spice/artpipe_opamp.sp
.include $ROOT/spice/artpipe_mdac.sp
.include $ROOT/spice/artpipe_bias.sp
.include $ROOT/spice/artpipe_ladder.sp
.include $ROOT/spice/artpipe_clkgen.sp
.include $ROOT/spice/artpipe_comparator.sp
Xstage inp inn outp outn vrefp vrefn vcm t5 t3 vbn vbnc vbp vbpc vcmi vcmr vptn vptp
+ p1 p1b p1e p1eb p2 p2b s1 dhi dlo vdda 0 artpipe_mdac

* NEXT STAGE AS LOAD
Xnext outp outn nextp nextn vrefp vrefn vcm t5 t3 vbn vbnc vbp vbpc vcmi vcmr vptn vptp
+ p2 p2b p2e p2eb p1 p1b s2 nhi nlo vdda 0 artpipe_mdac
Xwnextp nextp 0 cparasitic c=300f
Xwnextn nextn 0 cparasitic c=300f

.options method=trap reltol=1e-3

.control
set num_threads=1
save outp outn p2 clk s1 dhi dlo xstage.xcomphi.xa xstage.xcomphi.xb
tran 0.02n 165n uic
let half = maximum(v(clk)) / 2
let after_step = 2.3 * 33.333n
meas tran strobe when v(s1)=$&half rise=1 td=$&after_step
meas tran amplify when v(p2)=$&half rise=1 td=$&strobe
let settle_at = amplify + 13n
let final_at = amplify + 60n
let residue = v(outp) - v(outn)
meas tran residue_13 find residue at=$&settle_at
meas tran residue_final find residue at=$&final_at
meas tran dhi_final find v(dhi) at=$&final_at

* The latch has resolved once its outputs are half a supply apart.
let latch = abs(v(xstage.xcomphi.xa) - v(xstage.xcomphi.xb))
meas tran resolved when latch=$&half rise=1 td=$&strobe
let p2_after_strobe_ns = (amplify - strobe) * 1e9
let decision_ns = (resolved - strobe) * 1e9
let err_mv = abs(residue_13 - residue_final) * 1000
let residue_mv = residue_final * 1000
let dhi_v = dhi_final
echo "p2_after_strobe_ns = $&p2_after_strobe_ns"
echo "decision_ns = $&decision_ns"
echo "dhi_v = $&dhi_v"
echo "residue_mv = $&residue_mv"
echo "err_mv = $&err_mv"
.endc
.end
