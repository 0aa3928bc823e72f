artpipe flash: trip points on a slow differential ramp

.include $ROOT/spice/artpipe_flash.sp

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

* RAMP
* About 2 mV a clock period, so each trip point is read to within one step.
VINP inp_source 0 pwl(0 0.3 4n 0.3 13.3337u 0.7)
VINN inn_source 0 pwl(0 0.7 4n 0.7 13.3337u 0.3)
* 50 ohm stands for the stage-6 op-amp output and its load. With 1 kohm the kickback of the two
* decided comparators moves the third one's trip by about 110 mV.
RINP inp_source inp 50
RINN inn_source inn 50

* FLASH
XDUT inp inn t2 t4 t6 clk fh fm fl vdda 0 artpipe_flash

* GATE LOADS
VDDL vddl 0 {vdd}
XLH fh_load fh vddl 0 sg13g2_inv_1
XLM fm_load fm vddl 0 sg13g2_inv_1
XLL fl_load fl vddl 0 sg13g2_inv_1

.control
set num_threads=1
save clk fh fm fl inp_source inn_source vdda
tran 0.1n 13.3u
let vmid = mean(v(vdda)) / 2
let vd = v(inp_source) - v(inn_source)
let period = 33.333e-9
meas tran first_edge when v(clk)=$&vmid rise=1

* TRIPS
* The decision that flips each output is taken on the last clock edge before the flip.
meas tran t_hi when v(fh)=$&vmid rise=1 td=20n
meas tran t_mid when v(fm)=$&vmid rise=1 td=20n
meas tran t_lo when v(fl)=$&vmid rise=1 td=20n
let edge_hi = first_edge + floor((t_hi - first_edge) / period) * period
let edge_mid = first_edge + floor((t_mid - first_edge) / period) * period
let edge_lo = first_edge + floor((t_lo - first_edge) / period) * period
meas tran vd_hi find vd at=$&edge_hi
meas tran vd_mid find vd at=$&edge_mid
meas tran vd_lo find vd at=$&edge_lo
let trip_hi_mv = vd_hi * 1000
let trip_mid_mv = vd_mid * 1000
let trip_lo_mv = vd_lo * 1000
echo "trip_hi_mv = $&trip_hi_mv"
echo "trip_mid_mv = $&trip_mid_mv"
echo "trip_lo_mv = $&trip_lo_mv"
.endc

.end
