bias_loop: reference amplifier loop of the bias block by double injection, with the six CMFB cells on VCMR

* SUPPLY AND BIAS
VDDA vdda 0 {vdd}
IIREF vdda iref 20u
Xbias iref vbn vbnc vbp vbpc vcmi vcmr vcmrs vptn vptp vdda 0 artpipe_bias

* LOOP BREAK
* XM34's gate (VCMRS) is the high-impedance side, the amplifier's output (VCMR) the driving side.
Vbreak vcmrs vcmr dc 0 ac 0
Ibreak 0 vcmrs dc 0 ac 0

* CMFB LOADS
* Three stages refresh from VCMR while the other three transfer, as in the converter. The op-amp
* side of every cell (outputs and CMC) is held at the output common mode.
VVCM vcm_source 0 0.5
Rvcm vcm_source vcm 20
Vopside opside 0 0.5
Vhigh high 0 {vdd}
Xref1 opside opside opside vcm vcmr high 0 0 high vdda 0 artpipe_cmfb
Xref2 opside opside opside vcm vcmr high 0 0 high vdda 0 artpipe_cmfb
Xref3 opside opside opside vcm vcmr high 0 0 high vdda 0 artpipe_cmfb
Xtrf1 opside opside opside vcm vcmr 0 high high 0 vdda 0 artpipe_cmfb
Xtrf2 opside opside opside vcm vcmr 0 high high 0 vdda 0 artpipe_cmfb
Xtrf3 opside opside opside vcm vcmr 0 high high 0 vdda 0 artpipe_cmfb

.control
set num_threads=1
op
let vcmr_v = v(vcmr)
set vcmrv = "$&vcmr_v"

* VOLTAGE INJECTION
alter @vbreak[acmag] = 1
ac dec 20 10k 3g
set vrun = $curplot

* CURRENT INJECTION
alter @vbreak[acmag] = 0
alter @ibreak[acmag] = 1
ac dec 20 10k 3g

* LOOP GAIN
let tv = -{$vrun}.v(vcmr)/{$vrun}.v(vcmrs)
let ir = vbreak#branch
let ti = ir/(1-ir)
let tloop = (tv*ti-1)/(tv+ti+2)
let tloop_mag = mag(tloop)
let tloop_ph = 180/pi*cph(tloop)
* A failed meas keeps the value set here, so the run stops instead of printing a figure.
let ugf = -1
let ph_ugf = 1000
meas ac ugf when tloop_mag=1 fall=1
meas ac ph_ugf find tloop_ph at=ugf
if ugf < 0 | ph_ugf > 360
  echo "Error: the loop gain does not cross unity in the sweep"
  quit 1
end
let pm_deg = 180+ph_ugf
let ugf_mhz = ugf/1e6
let loop_dc_db = db(tloop_mag[0])

* FIGURES
let vcmr_v = $vcmrv
echo "pm_deg = $&pm_deg"
echo "ugf_mhz = $&ugf_mhz"
echo "loop_dc_db = $&loop_dc_db"
echo "vcmr_v = $&vcmr_v"
.endc
.end
