* transfer: residue op-amps of the six stages in their amplify loops, DC sweep of the residue

* LOOP VALUES
* Cs and Cf are nominal here, because capratio measures each stage's own ratio.
.param cs = 150f
.param cf = 150f
.param rf = 1G
.param rs = {rf * cf / cs}
.param gain = {rf / rs}
.param step = 0.025
.param reach = 0.5

* SUPPLY, BIAS AND CLOCKS
* The loops stand in the amplify phase, p2 high.
VDD vdda 0 {vdd}
IREF vdda iref 20u
Xbias iref vbn vbnc vbp vbpc vcmi vcmr vcmr vptn vptp vdda 0 artpipe_bias
VCM vcm 0 0.5
Vp1 p1 0 0
Vp1b p1b 0 {vdd}
Vp2 p2 0 {vdd}
Vp2b p2b 0 0

.include $ROOT/spice/artpipe_opamp.sp

* IDEAL RESIDUE
* Vx is the residue that an ideal op-amp would give.
Vx x 0 0

* STAGE LOOPS
* Rs and Rf stand across Cs and Cf for DC, in the capacitors' ratio. The sources' common mode
* follows the output's, so that the summing nodes sit at VCMI whatever the output level, as the
* sampled top plates hold them in the stage. Through the resistors alone an op-amp whose outputs
* fell took its inputs down with them, and at ss, -40 C the DC solution settled with the input
* pair off.
* The switched-capacitor CMFB has no DC path, so each op-amp's CMC is held by a servo reached
* through its hierarchical net name, as in opamp_ac. The servo is limited to 0.2 V about VCMR,
* because an unlimited one drove CMC far below VSS in the first Newton steps and the operating
* point then needed source stepping or a transient start.
Xopamp1 topn_1 topp_1 outp_1 outn_1 vcm vbn vbnc vbp vbpc vcmr vptn vptp p1 p1b p2 p2b vdda 0 artpipe_opamp
Boutcm1 outcm_1 0 v = (v(outp_1) + v(outn_1)) / 2
Bsourcep1 sourcep_1 0 v = ((rs + rf) * v(vcmi) - rs * v(outcm_1)) / rf - v(x) / (2 * gain)
Bsourcen1 sourcen_1 0 v = ((rs + rf) * v(vcmi) - rs * v(outcm_1)) / rf + v(x) / (2 * gain)
Rsp1 sourcep_1 topp_1 {rs}
Rfp1 outp_1 topp_1 {rf}
Rsn1 sourcen_1 topn_1 {rs}
Rfn1 outn_1 topn_1 {rf}
Bservo1 servo_1 0 v = v(vcmr) + 0.2 * tanh(50 * (v(outcm_1) - v(vcm)))
Rservo1 servo_1 xopamp1.cmc 1e7
.nodeset v(outp_1)=0.5 v(outn_1)=0.5

Xopamp2 topn_2 topp_2 outp_2 outn_2 vcm vbn vbnc vbp vbpc vcmr vptn vptp p1 p1b p2 p2b vdda 0 artpipe_opamp
Boutcm2 outcm_2 0 v = (v(outp_2) + v(outn_2)) / 2
Bsourcep2 sourcep_2 0 v = ((rs + rf) * v(vcmi) - rs * v(outcm_2)) / rf - v(x) / (2 * gain)
Bsourcen2 sourcen_2 0 v = ((rs + rf) * v(vcmi) - rs * v(outcm_2)) / rf + v(x) / (2 * gain)
Rsp2 sourcep_2 topp_2 {rs}
Rfp2 outp_2 topp_2 {rf}
Rsn2 sourcen_2 topn_2 {rs}
Rfn2 outn_2 topn_2 {rf}
Bservo2 servo_2 0 v = v(vcmr) + 0.2 * tanh(50 * (v(outcm_2) - v(vcm)))
Rservo2 servo_2 xopamp2.cmc 1e7
.nodeset v(outp_2)=0.5 v(outn_2)=0.5

Xopamp3 topn_3 topp_3 outp_3 outn_3 vcm vbn vbnc vbp vbpc vcmr vptn vptp p1 p1b p2 p2b vdda 0 artpipe_opamp
Boutcm3 outcm_3 0 v = (v(outp_3) + v(outn_3)) / 2
Bsourcep3 sourcep_3 0 v = ((rs + rf) * v(vcmi) - rs * v(outcm_3)) / rf - v(x) / (2 * gain)
Bsourcen3 sourcen_3 0 v = ((rs + rf) * v(vcmi) - rs * v(outcm_3)) / rf + v(x) / (2 * gain)
Rsp3 sourcep_3 topp_3 {rs}
Rfp3 outp_3 topp_3 {rf}
Rsn3 sourcen_3 topn_3 {rs}
Rfn3 outn_3 topn_3 {rf}
Bservo3 servo_3 0 v = v(vcmr) + 0.2 * tanh(50 * (v(outcm_3) - v(vcm)))
Rservo3 servo_3 xopamp3.cmc 1e7
.nodeset v(outp_3)=0.5 v(outn_3)=0.5

Xopamp4 topn_4 topp_4 outp_4 outn_4 vcm vbn vbnc vbp vbpc vcmr vptn vptp p1 p1b p2 p2b vdda 0 artpipe_opamp
Boutcm4 outcm_4 0 v = (v(outp_4) + v(outn_4)) / 2
Bsourcep4 sourcep_4 0 v = ((rs + rf) * v(vcmi) - rs * v(outcm_4)) / rf - v(x) / (2 * gain)
Bsourcen4 sourcen_4 0 v = ((rs + rf) * v(vcmi) - rs * v(outcm_4)) / rf + v(x) / (2 * gain)
Rsp4 sourcep_4 topp_4 {rs}
Rfp4 outp_4 topp_4 {rf}
Rsn4 sourcen_4 topn_4 {rs}
Rfn4 outn_4 topn_4 {rf}
Bservo4 servo_4 0 v = v(vcmr) + 0.2 * tanh(50 * (v(outcm_4) - v(vcm)))
Rservo4 servo_4 xopamp4.cmc 1e7
.nodeset v(outp_4)=0.5 v(outn_4)=0.5

Xopamp5 topn_5 topp_5 outp_5 outn_5 vcm vbn vbnc vbp vbpc vcmr vptn vptp p1 p1b p2 p2b vdda 0 artpipe_opamp
Boutcm5 outcm_5 0 v = (v(outp_5) + v(outn_5)) / 2
Bsourcep5 sourcep_5 0 v = ((rs + rf) * v(vcmi) - rs * v(outcm_5)) / rf - v(x) / (2 * gain)
Bsourcen5 sourcen_5 0 v = ((rs + rf) * v(vcmi) - rs * v(outcm_5)) / rf + v(x) / (2 * gain)
Rsp5 sourcep_5 topp_5 {rs}
Rfp5 outp_5 topp_5 {rf}
Rsn5 sourcen_5 topn_5 {rs}
Rfn5 outn_5 topn_5 {rf}
Bservo5 servo_5 0 v = v(vcmr) + 0.2 * tanh(50 * (v(outcm_5) - v(vcm)))
Rservo5 servo_5 xopamp5.cmc 1e7
.nodeset v(outp_5)=0.5 v(outn_5)=0.5

Xopamp6 topn_6 topp_6 outp_6 outn_6 vcm vbn vbnc vbp vbpc vcmr vptn vptp p1 p1b p2 p2b vdda 0 artpipe_opamp
Boutcm6 outcm_6 0 v = (v(outp_6) + v(outn_6)) / 2
Bsourcep6 sourcep_6 0 v = ((rs + rf) * v(vcmi) - rs * v(outcm_6)) / rf - v(x) / (2 * gain)
Bsourcen6 sourcen_6 0 v = ((rs + rf) * v(vcmi) - rs * v(outcm_6)) / rf + v(x) / (2 * gain)
Rsp6 sourcep_6 topp_6 {rs}
Rfp6 outp_6 topp_6 {rf}
Rsn6 sourcen_6 topn_6 {rs}
Rfn6 outn_6 topn_6 {rf}
Bservo6 servo_6 0 v = v(vcmr) + 0.2 * tanh(50 * (v(outcm_6) - v(vcm)))
Rservo6 servo_6 xopamp6.cmc 1e7
.nodeset v(outp_6)=0.5 v(outn_6)=0.5

.csparam step = {step}
.csparam reach = {reach}

.control
set num_threads=1

* SWEEPS FROM THE CLOSED-LOOP POINT
let half = 1 + floor(reach / step + 0.5)
dc vx 0 $&reach $&step
set rising = $curplot
let negative_step = -step
let negative_reach = -reach
dc vx 0 $&negative_reach $&negative_step
set falling = $curplot

* CONVERGENCE
* A sweep that stops early leaves fewer points, and one that fails at its first point leaves no
* new plot, so both the count and the last residue are checked. An operating point that fell
* back to a transient start can end with the 1 Gohm nodes unsettled, so each loop's common modes
* are checked at the first point too. A check that cannot be evaluated leaves complete at 0.
let complete = 0
let rising_x = {$rising}.v(x)
let falling_x = {$falling}.v(x)
let count_ok = (length(rising_x) eq half) & (length(falling_x) eq half)
let end_ok = (abs(rising_x[half - 1] - reach) lt 1e-9) & (abs(falling_x[half - 1] + reach) lt 1e-9)
let settled = 0
foreach k 1 2 3 4 5 6
  let output_error = 1
  let input_error = 1
  let output_error = abs({$rising}.v(outcm_$k)[0] - {$rising}.v(vcm)[0])
  let input_error = abs(({$rising}.v(topp_$k)[0] + {$rising}.v(topn_$k)[0]) / 2 - {$rising}.v(vcmi)[0])
  if (output_error lt 0.05) & (input_error lt 0.05)
    let settled = settled + 1
  end
end
if count_ok & end_ok & (settled eq 6)
  let complete = 1
end
if complete ne 1
  echo "transfer: a sweep did not converge"
  quit 1
end

* FIGURES
* Points run from -reach to +reach, the falling sweep reversed and then the rising one.
let points = 2 * half - 1
foreach k 1 2 3 4 5 6
  let falling_y = 0
  let rising_y = 0
  let falling_y = {$falling}.v(outp_$k) - {$falling}.v(outn_$k)
  let rising_y = {$rising}.v(outp_$k) - {$rising}.v(outn_$k)
  if (length(falling_y) ne half) | (length(rising_y) ne half)
    echo "transfer: stage $k has no sweep"
    quit 1
  end
  let i = 0
  let j = half - 1
  while j > 0
    let value_x = falling_x[j]
    let value_y = falling_y[j]
    set index = "$&i"
    echo "stage{$k}_x{$index} = $&value_x"
    echo "stage{$k}_y{$index} = $&value_y"
    let i = i + 1
    let j = j - 1
  end
  while j < half
    let value_x = rising_x[j]
    let value_y = rising_y[j]
    set index = "$&i"
    echo "stage{$k}_x{$index} = $&value_x"
    echo "stage{$k}_y{$index} = $&value_y"
    let i = i + 1
    let j = j + 1
  end
  echo "stage{$k}_points = $&points"
end
.endc
.end
