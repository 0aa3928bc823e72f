opamp_levels: core gain without the pair across the residue swing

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

* OP-AMP WITHOUT PAIR, INPUTS DRIVEN
* Same servo as above.
XOTAB ipb inb opb onb cmcb vbn vbnc vbp vbpc vdda 0 artpipe_ota
XCMFBB opb onb cmcb vcm vcmr p1 p1b p2 p2b vdda 0 artpipe_cmfb
CLBP opb 0 320f
CLBN onb 0 320f
Vtgb tgb 0 0
Bsdb xsb 0 v = 100*(v(opb)-v(onb)-v(tgb))
Rsdb xsb sdb 1e9
Csdb sdb 0 1
Bipb ipb0 0 v = v(vcmi)-0.1*tanh(10*v(sdb))
Binb inb0 0 v = v(vcmi)+0.1*tanh(10*v(sdb))
Vgpb ipb ipb0 dc 0 ac 0.5
Vgnb inb inb0 dc 0 ac 0.5 180
* The servo reaches CMC through 10 Mohm at most, because at 125 C the CMFB switches' junctions
* leak about 1.6 nA into CMC. Across the 1.1 Gohm used before, that left the output level 0.17 V
* low at ff, 125 C.
Bcmb xcb 0 v = v(vcmr)+10*((v(opb)+v(onb))/2-v(vcm))
Rcmb xcb scb 1e3
Ccmb scb 0 1e6
Rcmb2 scb cmcb 1e7
Iopb 0 opb dc 0 ac 0
Ionb onb 0 dc 0 ac 0

.control
set num_threads=1

* CORE GAIN AT EACH OUTPUT LEVEL
* Levels are differential, so 0.25 V is 0.125 V per side.
alter @vgpb[acmag] = 0.5
alter @vgnb[acmag] = 0.5
alter vtgb dc = 0
op
ac lin 1 1 1
let g = db((v(opb)-v(onb))/(v(ipb)-v(inb)))
set gcore0 = "$&g"

alter vtgb dc = 0.25
op
ac lin 1 1 1
let g = db((v(opb)-v(onb))/(v(ipb)-v(inb)))
set gcorep125 = "$&g"

alter vtgb dc = -0.25
op
ac lin 1 1 1
let g = db((v(opb)-v(onb))/(v(ipb)-v(inb)))
set gcorem125 = "$&g"

alter vtgb dc = 0.5
op
ac lin 1 1 1
let g = db((v(opb)-v(onb))/(v(ipb)-v(inb)))
set gcorep250 = "$&g"

alter vtgb dc = -0.5
op
ac lin 1 1 1
let g = db((v(opb)-v(onb))/(v(ipb)-v(inb)))
set gcorem250 = "$&g"

* FIGURES
let core_gain_0_db = $gcore0
let core_gain_p125_db = $gcorep125
let core_gain_m125_db = $gcorem125
let core_gain_p250_db = $gcorep250
let core_gain_m250_db = $gcorem250
let core_gain_db = min(core_gain_0_db,min(core_gain_p125_db,core_gain_m125_db))
let core_gain_swing_db = min(core_gain_p250_db,core_gain_m250_db)
echo "core_gain_db = $&core_gain_db"
echo "core_gain_swing_db = $&core_gain_swing_db"
echo "core_gain_0_db = $&core_gain_0_db"
echo "core_gain_p125_db = $&core_gain_p125_db"
echo "core_gain_m125_db = $&core_gain_m125_db"
echo "core_gain_p250_db = $&core_gain_p250_db"
echo "core_gain_m250_db = $&core_gain_m250_db"
.endc
.end
