* settling: closed-loop time constant of one stage from one step, and the amplify window

.param period = 33.333n
.param half = {period / 2}
.param cycles = 3
.param stretch = 10n
.param stop = {cycles * period + half + stretch}

* STEP LEVEL
* The stage samples -0.2 V in every cycle but the last and +0.2 V in the last, with D = 0, so
* the step comes after a residue of the opposite sign, as in mdac_step. The input moves 2 ns
* into the amplify phase before the last sample, while the input switches are open.
.param vin = 0.2
.param move = {(cycles - 1) * period + 2n}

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
* After the last sampling phase the clock stays low, so the last amplify phase runs on for the
* stretch and the residue reaches its settled value.
VCLK clk_source 0 pulse(0 {vdd} {half} 100p 100p {half - 100p} {period} {cycles})
Rclk clk_source clk 50
Xclkgen clk p1 p1b p1e p1eb p2 p2b p2e p2eb s1 s2 vddd 0 artpipe_clkgen

* INPUT
VIN vin_source 0 pwl(0 {-vin} {move} {-vin} {move + 100p} {vin})
BINP inp_source 0 v = 0.5 + v(vin_source) / 2
BINN inn_source 0 v = 0.5 - v(vin_source) / 2
Rinp inp_source inp 25
Rinn inn_source inn 25

* STAGE UNDER TEST
Vdecision decision 0 0
.include $ROOT/spice/artpipe_opamp.sp
.include $ROOT/spice/artpipe_mdac.sp
Xsampler inp inn bspa bspb bsna bsnb bfp bfn topp topn vcmi p1 p1b p1e p1eb vdda 0 artpipe_sampler
Xcapdac topp topn bspa bspb bsna bsnb bfp bfn outp outn vrefp vrefn decision decision p1 p2 p2b vdda 0 artpipe_capdac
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

.csparam period = {period}
.csparam cycles = {cycles}
.csparam stop = {stop}
.csparam supply = {vdd}

* Trapezoidal integration at reltol 1e-3 with a 0.2 ns step ceiling, as in mdac_step. Against
* gear at reltol 1e-4 with a 0.1 ns ceiling it read tau 1% lower and the window 0.02 ns shorter
* at tt, 27 C, in a third of the time.
.options method=trap reltol=1e-3

.control
set num_threads=1
save outp outn p2 p2e
tran 0.1n $&stop 0 0.2n uic

* A run that stops short leaves its last point before the end, and every figure below then fails.
* Measurements write to /dev/null, so that the deck prints its figures alone.
let complete = 0
let finished = time[length(time) - 1] ge stop * (1 - 1e-5)
let residue = v(outp) - v(outn)
let half_supply = supply / 2

* AMPLIFY WINDOW
* Taken in the last normal cycle: from p2 rising to p2e falling, where the next stage samples.
let window_from = (cycles - 1) * period - 1n
meas tran window_start when v(p2)=half_supply rise=1 td=window_from > /dev/null
meas tran window_end when v(p2e)=half_supply fall=1 td=window_start > /dev/null

* STEP
* Tau comes from the last instants at which the error falls through 1% and 0.1% of the step.
* Between 0.1% and 0.01% the residue still follows the output common mode, which three cycles
* after the supply ramp has not settled: that pair gave 1.72 ns after three cycles and 0.81 ns
* after fourteen at tt, 27 C, while this pair gave 0.643 ns and 0.634 ns.
let step_from = cycles * period - 1n
let final_at = stop - 0.5n
meas tran step_at when v(p2)=half_supply rise=1 td=step_from > /dev/null
meas tran start find residue at=step_at > /dev/null
meas tran final find residue at=final_at > /dev/null
let step = abs(final - start)
let error = abs(residue - final)
let level_a = 1e-2 * step
let level_b = 1e-3 * step
meas tran time_a when error=level_a fall=last > /dev/null
meas tran time_b when error=level_b fall=last > /dev/null
let tau_ns = 1e9 * (time_b - time_a) / ln(10)
let window_ns = 1e9 * (window_end - window_start)
let complete = finished & (time_a gt step_at) & (time_b gt time_a) & (window_ns gt 0)
if complete ne 1
  echo "settling: the run or a measurement did not complete"
  quit 1
end
echo "tau_ns = $&tau_ns"
echo "window_ns = $&window_ns"
.endc
.end
