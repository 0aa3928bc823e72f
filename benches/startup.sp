startup: product stage from a 0.1 us supply ramp, output common mode and pair current after 20 cycles

.param period = 33.333n
.param ramp = 100n

* SUPPLIES, REFERENCES AND BIAS
* Every source rises with the supply, as on the board.
VDDA vdda 0 pwl(0 0 {ramp} {vdd})
VDDD vddd 0 pwl(0 0 {ramp} {vdd})
VREFP vrefp_source 0 pwl(0 0 {ramp} 0.75)
Rvrefp vrefp_source vrefp 2
Cvrefp vrefp 0 100p
VREFN vrefn_source 0 pwl(0 0 {ramp} 0.25)
Rvrefn vrefn_source vrefn 2
Cvrefn vrefn 0 100p
VVCM vcm_source 0 pwl(0 0 {ramp} 0.5)
Rvcm vcm_source vcm 20
Cvcm vcm 0 100p
IIREF vdda iref pwl(0 0 {ramp} 20u)
Xbias iref vbn vbnc vbp vbpc vcmi vcmr vcmr vptn vptp vdda 0 artpipe_bias
Xladder vrefp vrefn t2 t3 t4 t5 t6 0 artpipe_ladder

* CLOCK
* The clock runs from the start, scaled by the ramping supply through the clock generator.
VCLK clk_source 0 pulse(0 {vdd} {period / 2} 100p 100p {period / 2 - 100p} {period})
Rclk clk_source clk 50

* INPUT
* A small differential input, so the residue shows whether the pair latched.
VINP inp_source 0 pwl(0 0 {ramp} 0.53)
VINN inn_source 0 pwl(0 0 {ramp} 0.47)
Rinp inp_source inp 25
Rinn inn_source inn 25
Xclkgen clk p1 p1b p1e p1eb p2 p2b p2e p2eb s1 s2 vddd 0 artpipe_clkgen

* STAGE UNDER TEST
* The stage is built from its cells, as in artpipe_mdac, so that the pair takes its supply and
* ground through sense sources. Their currents are the pair's tail currents.
.include $ROOT/spice/artpipe_opamp.sp
.include $ROOT/spice/artpipe_mdac.sp
.include $ROOT/spice/artpipe_bias.sp
.include $ROOT/spice/artpipe_ladder.sp
.include $ROOT/spice/artpipe_clkgen.sp
.include $ROOT/spice/artpipe_comparator.sp
Xsampler inp inn bspa bspb bsna bsnb bfp bfn topp topn vcmi p1 p1b p1e p1eb vdda 0 artpipe_sampler
Xcapdac topp topn bspa bspb bsna bsnb bfp bfn outp outn vrefp vrefn dhi dlo p1 p2 p2b vdda 0 artpipe_capdac
Xota topn topp outp outn cmc vbn vbnc vbp vbpc vdda 0 artpipe_ota
Xnegres outp outn vptn vptp vdda_pair vss_pair artpipe_negres
Xcmfb outp outn cmc vcm vcmr p1 p1b p2 p2b vdda 0 artpipe_cmfb
VPAIRP vdda vdda_pair 0
VPAIRN vss_pair 0 0
XcompHi inp inn t5 t3 s1 dhi hib vdda 0 artpipe_comparator
XcompLo inp inn t3 t5 s1 lob dlo vdda 0 artpipe_comparator

* NEXT STAGE AS LOAD
Xnext outp outn nextp nextn vrefp vrefn vcm t5 t3 vbn vbnc vbp vbpc vcmi vcmr vptn vptp
+ p2 p2b p2e p2eb p1 p1b s2 nhi nlo vdda 0 artpipe_mdac
Xwnextp nextp 0 cparasitic c=300f
Xwnextn nextn 0 cparasitic c=300f

* Trapezoidal integration at the default tolerance holds a run near the start-up budget.
.options method=trap reltol=1e-3

* The stage amplifies while CLK is low, in the first half of each period. The pair's tails are
* averaged over the sampling half before, while the outputs are equalized, because the NMOS tail
* dips for a moment whenever the outputs swing apart at ss, -40 C.
.csparam amplify_end = {ramp + 20 * period + period / 2 - 1n}
.csparam sample_start = {ramp + 19 * period + period / 2 + 1n}
.csparam sample_end = {ramp + 20 * period - 1n}
.csparam stop_time = {ramp + 20 * period + period / 2}

.control
set num_threads=1
save outp outn vpairp#branch vpairn#branch
tran 0.5n $&stop_time uic
let vcm_out = (v(outp) + v(outn)) / 2
let vd = v(outp) - v(outn)
let tail_n = i(vpairn)
let tail_p = i(vpairp)
meas tran cm_out find vcm_out at=$&amplify_end
meas tran residue find vd at=$&amplify_end
meas tran tail_n_end avg tail_n from=$&sample_start to=$&sample_end
meas tran tail_p_end avg tail_p from=$&sample_start to=$&sample_end
let cm_err_mv = 1000 * abs(cm_out - 0.5)
let residue_mv = 1000 * residue
let pair_tail_ua = 1e6 * min(tail_n_end, tail_p_end)
echo "cm_err_mv = $&cm_err_mv"
echo "residue_mv = $&residue_mv"
echo "pair_tail_ua = $&pair_tail_ua"
.endc
.end
