bias_startup: PTAT reference of the bias block from a fast and a slow supply ramp

.param ramp = 100n

* SUPPLY AND REFERENCE CURRENT
VDDA vdda 0 pwl(0 0 {ramp} {vdd})
IIREF vdda iref pwl(0 0 {ramp} 20u)
Xbias iref vbn vbnc vbp vbpc vcmi vcmr vptn vptp vdda 0 artpipe_bias

* LOADS
* Six pair tails on each PTAT gate, as in the converter.
XTN1 tn1 vptn 0 0 sg13_lv_nmos w=240u l=2u ng=24
Rtn1 vdda tn1 10k
XTP1 tp1 vptp vdda vdda sg13_lv_pmos w=240u l=4u ng=24
Rtp1 tp1 0 10k

.csparam fast_end = {100n + 2u}
.csparam slow_end = {100u + 2u}
.csparam slow_at = {100u + 1.9u}

.control
set num_threads=1
set slow_stop = "$&slow_end"
set slow_at = "$&slow_at"
save vptn vptp @n.xbias.xm20.nsg13_lv_nmos[ids] @n.xbias.xm37.nsg13_lv_pmos[ids]

* FAST RAMP
tran 1n $&fast_end uic
let ptat_n = @n.xbias.xm20.nsg13_lv_nmos[ids]
let ptat_p = @n.xbias.xm37.nsg13_lv_pmos[ids]
meas tran fast_n find ptat_n at=$&fast_end
meas tran fast_p find ptat_p at=$&fast_end
let ptat_fast_ua = 1e6 * min(fast_n, fast_p)
set fast = "$&ptat_fast_ua"

* SLOW RAMP
alterparam ramp = 100u
reset
save vptn vptp @n.xbias.xm20.nsg13_lv_nmos[ids] @n.xbias.xm37.nsg13_lv_pmos[ids]
tran 100n $slow_stop uic
let slow_ptat_n = @n.xbias.xm20.nsg13_lv_nmos[ids]
let slow_ptat_p = @n.xbias.xm37.nsg13_lv_pmos[ids]
meas tran slow_n find slow_ptat_n at=$slow_at
meas tran slow_p find slow_ptat_p at=$slow_at
let ptat_slow_ua = 1e6 * min(slow_n, slow_p)

let ptat_fast_ua = $fast
let ptat_ua = min(ptat_fast_ua, ptat_slow_ua)
echo "ptat_fast_ua = $&ptat_fast_ua"
echo "ptat_slow_ua = $&ptat_slow_ua"
echo "ptat_ua = $&ptat_ua"
.endc
.end
