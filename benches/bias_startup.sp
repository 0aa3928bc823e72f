bias_startup: PTAT reference of the bias block from a fast and a slow supply ramp, loaded as in the converter

.param ramp = 100n

* SUPPLY AND REFERENCE CURRENT
VDDA vdda 0 pwl(0 0 {ramp} {vdd})
IIREF vdda iref pwl(0 0 {ramp} 20u)
Xbias iref vbn vbnc vbp vbpc vcmi vcmr vcmr vptn vptp vdda 0 artpipe_bias

* OP-AMP BIAS LOADS
* One device per line stands in for the gates of six OTAs, with the same total gate area: VBN for
* XM0, XM9 and XM10, VBP for XM3, XM4, XM17 and XM18, VBPC for XM5 and XM6, VBNC for XM7 and XM8.
* Drains go to the rail, so the stand-ins stay saturated like the devices they copy.
XLBN vdda vbn 0 0 sg13_lv_nmos w=192u l=0.5u ng=48
XLBP 0 vbp vdda vdda sg13_lv_pmos w=1248u l=0.5u ng=208
XLBPC 0 vbpc vdda vdda sg13_lv_pmos w=288u l=0.3u ng=48
XLBNC vdda vbnc 0 0 sg13_lv_nmos w=240u l=0.3u ng=48

* PAIR TAILS
* Six pair tails on each PTAT gate.
XTN1 tn1 vptn 0 0 sg13_lv_nmos w=240u l=2u ng=24
Rtn1 vdda tn1 10k
XTP1 tp1 vptp vdda vdda sg13_lv_pmos w=240u l=4u ng=24
Rtp1 tp1 0 10k

* CMFB CELLS
* Three stages refresh from VCMR while three transfer. Their op-amp side is held at the output
* common mode, which rises with the supply. VCMI feeds only switch junctions in the samplers and
* is left with the block's own capacitor.
Vopside opside 0 pwl(0 0 {ramp} 0.5)
VVCM vcm_source 0 pwl(0 0 {ramp} 0.5)
Rvcm vcm_source vcm 20
Xref1 opside opside opside vcm vcmr vdda 0 0 vdda vdda 0 artpipe_cmfb
Xref2 opside opside opside vcm vcmr vdda 0 0 vdda vdda 0 artpipe_cmfb
Xref3 opside opside opside vcm vcmr vdda 0 0 vdda vdda 0 artpipe_cmfb
Xtrf1 opside opside opside vcm vcmr 0 vdda vdda 0 vdda 0 artpipe_cmfb
Xtrf2 opside opside opside vcm vcmr 0 vdda vdda 0 vdda 0 artpipe_cmfb
Xtrf3 opside opside opside vcm vcmr 0 vdda vdda 0 vdda 0 artpipe_cmfb

.csparam early_at = {100n + 100n}
.csparam fast_end = {100n + 2u}
.csparam slow_end = {100u + 2u}
.csparam slow_at = {100u + 1.9u}

.control
set num_threads=1
set slow_stop = "$&slow_end"
set slow_at = "$&slow_at"
save xbias.sta @n.xbias.xm20.nsg13_lv_nmos[ids] @n.xbias.xm37.nsg13_lv_pmos[ids] @n.xbias.xm50.nsg13_lv_nmos[ids]

* FAST RAMP
tran 1n $&fast_end uic
let ptat_n = @n.xbias.xm20.nsg13_lv_nmos[ids]
* XM37 carries eight tails' current, so the minimum is read per tail.
let ptat_p = @n.xbias.xm37.nsg13_lv_pmos[ids] / 8
let ptat_t = @n.xbias.xm50.nsg13_lv_nmos[ids]
meas tran fast_n find ptat_n at=$&fast_end
meas tran fast_p find ptat_p at=$&fast_end
meas tran fast_t find ptat_t at=$&fast_end
meas tran early_n find ptat_n at=$&early_at
meas tran early_p find ptat_p at=$&early_at
meas tran early_t find ptat_t at=$&early_at
meas tran sta_peak max v(xbias.sta)
let ptat_fast_ua = 1e6 * min(fast_n, fast_p)
set fast = "$&ptat_fast_ua"
set fastn = "$&fast_n"
set fastp = "$&fast_p"
set fastt = "$&fast_t"
set earlyn = "$&early_n"
set earlyp = "$&early_p"
set earlyt = "$&early_t"
set stapeak = "$&sta_peak"

* SLOW RAMP
alterparam ramp = 100u
reset
save @n.xbias.xm20.nsg13_lv_nmos[ids] @n.xbias.xm37.nsg13_lv_pmos[ids] @n.xbias.xm50.nsg13_lv_nmos[ids]
tran 100n $slow_stop uic
let slow_ptat_n = @n.xbias.xm20.nsg13_lv_nmos[ids]
let slow_ptat_p = @n.xbias.xm37.nsg13_lv_pmos[ids] / 8
let slow_ptat_t = @n.xbias.xm50.nsg13_lv_nmos[ids]
meas tran slow_n find slow_ptat_n at=$slow_at
meas tran slow_p find slow_ptat_p at=$slow_at
meas tran slow_t find slow_ptat_t at=$slow_at
let ptat_slow_ua = 1e6 * min(slow_n, slow_p)

* FIGURES
* The settled value is the larger of the two ramps' readings, so a cell still creeping at the end
* of the fast run cannot raise its own early figure. The core (XM20), the NMOS tail reference
* (XM50) and the PMOS tail reference (XM37) are each judged against their own settled current.
let ptat_fast_ua = $fast
let ptat_ua = min(ptat_fast_ua, ptat_slow_ua)
let settled_n = max($fastn, slow_n)
let settled_p = max($fastp, slow_p)
let settled_t = max($fastt, slow_t)
let ptat_early_core_pct = 100 * $earlyn / settled_n
let ptat_early_tail_pct = 100 * $earlyp / settled_p
let ptat_early_vptn_pct = 100 * $earlyt / settled_t
let ptat_early_pct = min(ptat_early_core_pct, min(ptat_early_tail_pct, ptat_early_vptn_pct))
let ptat_early_max_pct = max(ptat_early_core_pct, max(ptat_early_tail_pct, ptat_early_vptn_pct))
let sta_peak_v = $stapeak
echo "ptat_fast_ua = $&ptat_fast_ua"
echo "ptat_slow_ua = $&ptat_slow_ua"
echo "ptat_ua = $&ptat_ua"
echo "ptat_early_core_pct = $&ptat_early_core_pct"
echo "ptat_early_tail_pct = $&ptat_early_tail_pct"
echo "ptat_early_vptn_pct = $&ptat_early_vptn_pct"
echo "ptat_early_pct = $&ptat_early_pct"
echo "ptat_early_max_pct = $&ptat_early_max_pct"
echo "sta_peak_v = $&sta_peak_v"
.endc
.end
