artpipe comparator: offset, decision time and power

.param v1=0.125 v2=0.125 v3=0.125 v4=0.125

* SUPPLIES AND REFERENCES
VDDA vdda 0 {vdd}
VREFP vrefp_source 0 0.75
VREFN vrefn_source 0 0.25
RREFP vrefp_source vrefp 50
RREFN vrefn_source vrefn 50
XLADDER vrefp vrefn t2 t3 t4 t5 t6 0 artpipe_ladder

* CLOCK
VCLK clk_source 0 pulse(0 {vdd} 8n 100p 100p 16.567n 33.333n)
RCLK clk_source clk 50

* INPUT
* PWL levels change in the middle of each reset half, so every decision sees a settled input.
VINP inp_source 0 pwl(0 {0.5+v1/2} 25n {0.5+v1/2} 25.1n {0.5+v2/2} 58.3n {0.5+v2/2} 58.4n {0.5+v3/2} 91.7n {0.5+v3/2} 91.8n {0.5+v4/2})
VINN inn_source 0 pwl(0 {0.5-v1/2} 25n {0.5-v1/2} 25.1n {0.5-v2/2} 58.3n {0.5-v2/2} 58.4n {0.5-v3/2} 91.7n {0.5-v3/2} 91.8n {0.5-v4/2})
RINP inp_source inp 1k
RINN inn_source inn 1k

* COMPARATOR
XDUT inp inn t5 t3 clk outp outn vdda 0 artpipe_comparator
* The output latch has a metastable operating point. The run starts from one of its held states,
* because one that resolved from the metastable point on its own stopped the run on a time step at
* ff, 1.32 V, 125 C with wcs passives (crossed corners note). Only second decisions are read.
.nodeset v(outp)=0 v(outn)={vdd}

* GATE LOADS
VDDL vddl 0 {vdd}
XLP1 lp1 outp vddl 0 sg13g2_inv_1
XLP2 lp2 outp vddl 0 sg13g2_inv_1
XLP3 lp3 outp vddl 0 sg13g2_inv_1
XLN1 ln1 outn vddl 0 sg13g2_inv_1
XLN2 ln2 outn vddl 0 sg13g2_inv_1
XLN3 ln3 outn vddl 0 sg13g2_inv_1

.control
set num_threads=1
save clk outp outn inp inn t3 t5 vdda i(vdda)

* TRIP SEARCH
* Only the second decision is read, so the held state the run starts from does not count.
let low = 0.045
let high = 0.205
let step = 0
while step < 13
  let mid = (low + high) / 2
  alterparam v1 = $&mid
  alterparam v2 = $&mid
  reset
  tran 100p 48n
  meas tran decision find v(outp) at=46n
  meas tran supply find v(vdda) at=46n
  if decision > supply / 2
    let high = mid
  else
    let low = mid
  end
  let step = step + 1
end
let trip_v = (low + high) / 2
let offset_mv = (trip_v - 0.125) * 1000
echo "offset_mv = $&offset_mv"

* DECISION TIME
* Each 5 mV decision follows a 100 mV one of the other sign, so the output latch must flip.
let before_rise = trip_v - 0.1
let rise = trip_v + 0.005
let before_fall = trip_v + 0.1
let fall = trip_v - 0.005
alterparam v1 = $&before_rise
alterparam v2 = $&rise
alterparam v3 = $&before_fall
alterparam v4 = $&fall
reset
tran 20p 145n
let vmid = mean(v(vdda)) / 2
meas tran tdec_p trig v(clk) val=$&vmid rise=2 targ v(outp) val=$&vmid rise=1 td=30n
meas tran tdec_n trig v(clk) val=$&vmid rise=4 targ v(outn) val=$&vmid rise=1 td=100n
let tdec_ns = tdec_p * 1e9
if tdec_n > tdec_p
  let tdec_ns = tdec_n * 1e9
end
echo "tdec_ns = $&tdec_ns"

* POWER
meas tran supply_current avg i(vdda) from=8n to=141.33n
let power_uw = -supply_current * mean(v(vdda)) * 1e6
echo "power_uw = $&power_uw"
.endc

.end
