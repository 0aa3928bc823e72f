startup: supply ramp with the clocks running, op-amp in a gain-of-2 stage

* SUPPLY RAMP AND BIAS
VDD vdda 0 pwl(0 0 1u {vdd})
BIREF vdda iref i = 20u*min(1,time/1u)
XBIAS iref vbn vbnc vbp vbpc vcmi vdda 0 artpipe_bias
BVCM vcm0 0 v = 0.5*min(1,time/1u)
RVCM vcm0 vcm 100
BINP inp0 0 v = 0.55*min(1,time/1u)
RINP inp0 inp 100
BINN inn0 0 v = 0.45*min(1,time/1u)
RINN inn0 inn 100

* CLOCKS
* Unit pulses are scaled by the ramping supply so no gate sits above VDDA.
Vu1 u1 0 pulse(0 1 0 100p 100p 16n 33.333n)
Vu2 u2 0 pulse(0 1 16.6n 100p 100p 16n 33.333n)
Bp1 p1s 0 v = v(vdda)*v(u1)
Rp1 p1s p1 100
Bp1b p1bs 0 v = v(vdda)*(1-v(u1))
Rp1b p1bs p1b 100
Bp2 p2s 0 v = v(vdda)*v(u2)
Rp2 p2s p2 100
Bp2b p2bs 0 v = v(vdda)*(1-v(u2))
Rp2b p2bs p2b 100

* OP-AMP
XOPAMP tp tn outp outn vcm vbn vbnc vbp vbpc p1 p1b p2 p2b vdda 0 artpipe_opamp

* CAPACITORS
XCSP tp bsp cap_cmim w=10u l=10u
XCFP tp bfp cap_cmim w=10u l=10u
XCSN tn bsn cap_cmim w=10u l=10u
XCFN tn bfn cap_cmim w=10u l=10u
CNXP outp vcmi 300f
CNXN outn vcmi 300f
CWP outp 0 20f
CWN outn 0 20f

* SWITCHES
* Kit transmission gates, 10 um wide, stand in for the capacitor DAC switches.
XS1N tp p1 vcmi 0 sg13_lv_nmos w=10u l=0.13u
XS1P tp p1b vcmi vdda sg13_lv_pmos w=10u l=0.13u
XS2N tn p1 vcmi 0 sg13_lv_nmos w=10u l=0.13u
XS2P tn p1b vcmi vdda sg13_lv_pmos w=10u l=0.13u
XS3N bsp p1 inp 0 sg13_lv_nmos w=10u l=0.13u
XS3P bsp p1b inp vdda sg13_lv_pmos w=10u l=0.13u
XS4N bfp p1 inp 0 sg13_lv_nmos w=10u l=0.13u
XS4P bfp p1b inp vdda sg13_lv_pmos w=10u l=0.13u
XS5N bsn p1 inn 0 sg13_lv_nmos w=10u l=0.13u
XS5P bsn p1b inn vdda sg13_lv_pmos w=10u l=0.13u
XS6N bfn p1 inn 0 sg13_lv_nmos w=10u l=0.13u
XS6P bfn p1b inn vdda sg13_lv_pmos w=10u l=0.13u
XS7N outp p1 outn 0 sg13_lv_nmos w=10u l=0.13u
XS7P outp p1b outn vdda sg13_lv_pmos w=10u l=0.13u
XS8N bfp p2 outn 0 sg13_lv_nmos w=10u l=0.13u
XS8P bfp p2b outn vdda sg13_lv_pmos w=10u l=0.13u
XS9N bfn p2 outp 0 sg13_lv_nmos w=10u l=0.13u
XS9P bfn p2b outp vdda sg13_lv_pmos w=10u l=0.13u
XS10N bsp p2 vcm 0 sg13_lv_nmos w=10u l=0.13u
XS10P bsp p2b vcm vdda sg13_lv_pmos w=10u l=0.13u
XS11N bsn p2 vcm 0 sg13_lv_nmos w=10u l=0.13u
XS11P bsn p2b vcm vdda sg13_lv_pmos w=10u l=0.13u

.include $ROOT/spice/artpipe_opamp.sp

.control
set num_threads=1
save outp outn
tran 0.1n 1.72u
let vd = v(outp)-v(outn)
let vsum = v(outp)+v(outn)
let period = 33.333e-9
let amplify_end = 1u+20*period+32.5e-9
let equalize_end = 1u+20*period+15.9e-9
meas tran vcm_out find vsum at=$&amplify_end
meas tran vd_eq find vd at=$&equalize_end
meas tran vd_amp find vd at=$&amplify_end
let cm_err_mv = 1000*abs(vcm_out/2-0.5)
let pair_latched = abs(vd_eq) gt 0.3
let equalize_mv = 1000*vd_eq
let residue_mv = 1000*vd_amp
echo "cm_err_mv = $&cm_err_mv"
echo "pair_latched = $&pair_latched"
echo "equalize_mv = $&equalize_mv"
echo "residue_mv = $&residue_mv"
.endc
.end
