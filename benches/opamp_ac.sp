opamp_ac: residue op-amp in the amplify phase, gain, loop margins and output conductance at mid-scale

* SUPPLY, BIAS AND CLOCKS
VDD vdda 0 {vdd}
IREF vdda iref 20u
XBIAS iref vbn vbnc vbp vbpc vcmi vcmr vcmr vptn vptp vdda 0 artpipe_bias
VCM vcm 0 0.5
Vp1 p1s 0 0
Rp1 p1s p1 100
Vp1b p1bs 0 {vdd}
Rp1b p1bs p1b 100
Vp2 p2s 0 {vdd}
Rp2 p2s p2 100
Vp2b p2bs 0 0
Rp2b p2bs p2b 100

* OP-AMP WITH PAIR, INPUTS DRIVEN
* A servo sets the output level at DC and opens above a nanohertz, so the 1 Hz runs see the op-amp
* open loop. It drives the inputs at most 0.1 V apart, so an operating point that cannot reach the
* level stays near it instead of railing.
* The leaf cells are wired as in artpipe_opamp so that CMC can take the bench's DC path. The OTA
* and the pair take their own supply, which gives the op-amp's power.
VDDOA vddoa 0 {vdd}
XOTAA ipa ina opa ona cmca vbn vbnc vbp vbpc vddoa 0 artpipe_ota
XNEGA opa ona vptn vptp vddoa 0 artpipe_negres
XCMFBA opa ona cmca vcm vcmr p1 p1b p2 p2b vdda 0 artpipe_cmfb
CLAP opa 0 320f
CLAN ona 0 320f
Vtga tga 0 0
Bsda xsa 0 v = 1*(v(opa)-v(ona)-v(tga))
Rsda xsa sda 1e9
Csda sda 0 1
Bipa ipa0 0 v = v(vcmi)-0.1*tanh(10*v(sda))
Bina ina0 0 v = v(vcmi)+0.1*tanh(10*v(sda))
Vgpa ipa ipa0 dc 0 ac 0.5
Vgna ina ina0 dc 0 ac 0.5 180
* The differential servo has a gain of 1, which leaves the outputs a few mV apart in a mismatch
* sample. At a gain of 100 the operating point failed by Newton, gmin and source stepping in about
* one sample in 30 at -40 C, and the transient op then landed with the outputs at the rails.
* The level servo reaches CMC through 10 Mohm at most, because at 125 C the CMFB switches'
* junctions leak about 1.6 nA into CMC. Across 1.1 Gohm that left the output level 0.17 V low at
* ff, 125 C. Through an inductor instead, the operating point failed in all six samples tried at
* ss, -40 C.
Bcma xca 0 v = v(vcmr)+10*((v(opa)+v(ona))/2-v(vcm))
Rcma xca sca 1e3
Ccma sca 0 1e6
Rcma2 sca cmca 1e7
Iopa 0 opa dc 0 ac 0
Iona ona 0 dc 0 ac 0

* OP-AMP WITHOUT PAIR, INPUTS DRIVEN
* Same servo as above.
XOTAB ipb inb opb onb cmcb vbn vbnc vbp vbpc vdda 0 artpipe_ota
XCMFBB opb onb cmcb vcm vcmr p1 p1b p2 p2b vdda 0 artpipe_cmfb
CLBP opb 0 320f
CLBN onb 0 320f
Vtgb tgb 0 0
Bsdb xsb 0 v = 1*(v(opb)-v(onb)-v(tgb))
Rsdb xsb sdb 1e9
Csdb sdb 0 1
Bipb ipb0 0 v = v(vcmi)-0.1*tanh(10*v(sdb))
Binb inb0 0 v = v(vcmi)+0.1*tanh(10*v(sdb))
Vgpb ipb ipb0 dc 0 ac 0.5
Vgnb inb inb0 dc 0 ac 0.5 180
Bcmb xcb 0 v = v(vcmr)+10*((v(opb)+v(onb))/2-v(vcm))
Rcmb xcb scb 1e3
Ccmb scb 0 1e6
Rcmb2 scb cmcb 1e7
Iopb 0 opb dc 0 ac 0
Ionb onb 0 dc 0 ac 0

* OP-AMP WITH PAIR IN THE AMPLIFY LOOP
XOTAC icp icn ocp ocn cmco vbn vbnc vbp vbpc vdda 0 artpipe_ota
XNEGC ocp ocn vptn vptp vdda 0 artpipe_negres
XCMFBC ocp ocn cmcf vcm vcmr p1 p1b p2 p2b vdda 0 artpipe_cmfb

* loop breaks, load side first
Vxcm cmco cmcf dc 0 ac 0
Ixcm 0 cmco dc 0 ac 0
Vxp ocpx ocp dc 0 ac 0
Vxn ocnx ocn dc 0 ac 0
Ixp 0 ocpx dc 0 ac 0
Ixn ocnx 0 dc 0 ac 0

* feedback, sampling and next-stage capacitors
XCFP ocpx icn cap_cmim w=10u l=10u
XCFN ocnx icp cap_cmim w=10u l=10u
XCSP vcm icp cap_cmim w=10u l=10u
XCSN vcm icn cap_cmim w=10u l=10u
CNXP ocpx vcmi 300f
CNXN ocnx vcmi 300f
CWP ocpx 0 20f
CWN ocnx 0 20f

* bench DC path, open above a few Hz
Bsdc xsc 0 v = 1*(v(ocpx)-v(ocnx))
Rsdc xsc sdc 1e9
Csdc sdc 0 1
Bipc ipc0 0 v = v(vcmi)-v(sdc)/2
Binc inc0 0 v = v(vcmi)+v(sdc)/2
Ripc ipc0 icp 1e9
Rinc inc0 icn 1e9
Bcmc xcc 0 v = v(vcmr)+10*((v(ocpx)+v(ocnx))/2-v(vcm))
Rcmc xcc scc 1e3
Ccmc scc 0 1e6
Rcmc2 scc cmco 1e7

.control
set num_threads=1

* GAIN AND OUTPUT CONDUCTANCE AT MID-SCALE
op
let vcmi_v = v(vcmi)
set vcmiv = "$&vcmi_v"
let cmref_v = v(vcmr)
set cmrefv = "$&cmref_v"
alter @vgpa[acmag] = 0.5
alter @vgna[acmag] = 0.5
alter @vgpb[acmag] = 0.5
alter @vgnb[acmag] = 0.5
ac lin 1 1 1
let g = db((v(opa)-v(ona))/(v(ipa)-v(ina)))
set gpair0 = "$&g"
let g = db((v(opb)-v(onb))/(v(ipb)-v(inb)))
set gcore0 = "$&g"

alter @vgpa[acmag] = 0
alter @vgna[acmag] = 0
alter @vgpb[acmag] = 0
alter @vgnb[acmag] = 0
alter @iopa[acmag] = 1
alter @iona[acmag] = 1
alter @iopb[acmag] = 1
alter @ionb[acmag] = 1
ac lin 1 1 1
let g = 1e6*real(1/(v(opa)-v(ona)))
set goutpair = "$&g"
let g = 1e6*real(1/(v(opb)-v(onb)))
set goutcore = "$&g"
alter @iopa[acmag] = 0
alter @iona[acmag] = 0
alter @iopb[acmag] = 0
alter @ionb[acmag] = 0

* LOOP GAINS BY DOUBLE INJECTION
op
let power_uw = -1e6*v(vdda)*i(vddoa)
set powerv = "$&power_uw"
let cmc_offset_mv = 1000*(v(cmco)-v(vcmr))
set cmcoff = "$&cmc_offset_mv"
alter @vxp[acmag] = 0.5
alter @vxn[acmag] = -0.5
ac dec 10 1meg 3g
set dv = $curplot
alter @vxp[acmag] = 0
alter @vxn[acmag] = 0
alter @ixp[acmag] = 0.5
alter @ixn[acmag] = 0.5
ac dec 10 1meg 3g
set di = $curplot
alter @ixp[acmag] = 0
alter @ixn[acmag] = 0
alter @vxcm[acmag] = 1
ac dec 10 1meg 3g
set cv = $curplot
alter @vxcm[acmag] = 0
alter @ixcm[acmag] = 1
ac dec 10 1meg 3g
let dtv = -({$dv}.v(ocp)-{$dv}.v(ocn))/({$dv}.v(ocpx)-{$dv}.v(ocnx))
let dir = ({$di}.vxp#branch-{$di}.vxn#branch)/2
let dti = dir/(0.5-dir)
let tdiff = (dtv*dti-1)/(dtv+dti+2)
let ctv = -{$cv}.v(cmcf)/{$cv}.v(cmco)
let cir = vxcm#branch
let cti = cir/(1-cir)
let tcm = (ctv*cti-1)/(ctv+cti+2)
let tdiff_mag = mag(tdiff)
let tdiff_ph = 180/pi*cph(tdiff)
let tcm_mag = mag(tcm)
let tcm_ph = 180/pi*cph(tcm)
let tdiff_db = db(tdiff)
set wr_singlescale
set wr_vecnames
wrdata loop_gain.txt tdiff_db tdiff_ph
meas ac f_unity when tdiff_mag=1 fall=1
meas ac ph_unity find tdiff_ph at=f_unity
meas ac f_cm when tcm_mag=1 fall=1
meas ac ph_cm find tcm_ph at=f_cm
let pm_deg = 180+ph_unity
let cm_pm_deg = 180+ph_cm
let f_unity_mhz = f_unity/1e6
let f_cm_mhz = f_cm/1e6
let tau_est_ns = 1e9/(2*pi*f_unity)
let loop_lf_db = db(tdiff_mag[0])

* FIGURES
let power_uw = $powerv
let vcmi_v = $vcmiv
let cmref_v = $cmrefv
let cmc_offset_mv = $cmcoff
let gain_db = $gpair0
let core_gain_0_db = $gcore0
let gout_us = $goutpair
let gout_core_us = $goutcore
let cancel_pct = 100*(1-gout_us/gout_core_us)

echo "gain_db = $&gain_db"
echo "pm_deg = $&pm_deg"
echo "cm_pm_deg = $&cm_pm_deg"
echo "gout_us = $&gout_us"
echo "gout_core_us = $&gout_core_us"
echo "cancel_pct = $&cancel_pct"
echo "core_gain_0_db = $&core_gain_0_db"
echo "power_uw = $&power_uw"
echo "cmc_offset_mv = $&cmc_offset_mv"
echo "vcmi_v = $&vcmi_v"
echo "cmref_v = $&cmref_v"
echo "f_unity_mhz = $&f_unity_mhz"
echo "f_cm_mhz = $&f_cm_mhz"
echo "tau_est_ns = $&tau_est_ns"
echo "loop_lf_db = $&loop_lf_db"
.endc
.end
