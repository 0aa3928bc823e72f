* SUPPLIES
* Supplies ramp from zero, because the switched-capacitor loops hold no charge in a DC solution.
VDDA vdda 0 pwl(0 0 10n {vdd})
VDDD vddd 0 pwl(0 0 10n {vdd})

* REFERENCES
* Reference buffers are off chip; their output resistance and decoupling are modelled.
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

* CLOCK
VCLK clk_source 0 pulse(0 {vdd} {period / 2} 100p 100p {period / 2 - 100p} {period})
Rclk clk_source clk 50

* CONVERTER
Xadc vinp vinn vrefp vrefn vcm iref clk
+ d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 vdda vddd 0 artpipe_adc

* CORRECTION LOGIC
* Released from reset after four cycles, once the bias and the common-mode loops have settled.
VRST rst_n 0 pwl(0 0 {4 * period} 0 {4 * period + 100p} {vdd})
.model bridge_in adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)
.model bridge_out dac_bridge(out_low=0 out_high=1.2 t_rise=50p t_fall=50p)
.model correct d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/artpipe_correct.vvp"]
Abridge_in [clk rst_n d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0]
+ [dclk drst_n dd14 dd13 dd12 dd11 dd10 dd9 dd8 dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0] bridge_in
Acorrect [dclk drst_n dd14 dd13 dd12 dd11 dd10 dd9 dd8 dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0]
+ [dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0 dvalid] null correct
Abridge_out [dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0 dvalid] [c7 c6 c5 c4 c3 c2 c1 c0 valid] bridge_out

* RECORD
* Gear integration at reltol 1e-3 with the KLU solver. Nearly all of the time goes into device
* evaluation at the clock edges, so the time points count, not the solver.
* Trapezoidal integration ran about a quarter faster but stopped on a time step in one of four
* runs at ss whose arithmetic differed in the last bits (design failures note, Converter time step).
.options method=gear reltol=1e-3 klu
.csparam supply = {vdd}
.csparam window_start = {first}
.csparam window_stop = {first + span}
.csparam stop_time = {first + span + 6 * period}

.control
set num_threads=1
* Any XSPICE device makes ngspice lower trtol from 7 to 1 for the whole circuit, which doubles
* the time points at every clock edge. xtrtol keeps the usual 7.
set xtrtol=7
save vinp vinn clk valid c7 c6 c5 c4 c3 c2 c1 c0 xadc.xstage1.xsampler.gatet vdda#branch vddd#branch
* Keep the 0.5 ns step ceiling. With 2 ns the ss run stops on a tiny time step in the supply ramp.
tran 0.5n $&stop_time uic
let vd = v(vinp) - v(vinn)
let p1e = v(xadc.xstage1.xsampler.gatet)
let clk = v(clk)
let valid = v(valid)
let c7 = v(c7)
let c6 = v(c6)
let c5 = v(c5)
let c4 = v(c4)
let c3 = v(c3)
let c2 = v(c2)
let c1 = v(c1)
let c0 = v(c0)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata record.txt vd p1e clk valid c7 c6 c5 c4 c3 c2 c1 c0
meas tran supply_a avg i(vdda) from=$&window_start to=$&window_stop
meas tran supply_d avg i(vddd) from=$&window_start to=$&window_stop
let power_mw = -(supply_a + supply_d) * supply * 1e3
echo "power_mw = $&power_mw"
.endc
