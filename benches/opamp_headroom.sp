opamp_headroom: saturation margin of every op-amp, pair and bias device at mid-scale, 0.125 V and 0.25 V per side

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
* The leaf cells are wired as in artpipe_opamp so that CMC can take the bench's DC path.
XOTAA ipa ina opa ona cmca vbn vbnc vbp vbpc vdda 0 artpipe_ota
XNEGA opa ona vptn vptp vdda 0 artpipe_negres
XCMFBA opa ona cmca vcm vcmr p1 p1b p2 p2b vdda 0 artpipe_cmfb
CLAP opa 0 320f
CLAN ona 0 320f
Vtga tga 0 0
Bsda xsa 0 v = 100*(v(opa)-v(ona)-v(tga))
Rsda xsa sda 1e9
Csda sda 0 1
Bipa ipa0 0 v = v(vcmi)-0.1*tanh(10*v(sda))
Bina ina0 0 v = v(vcmi)+0.1*tanh(10*v(sda))
Vgpa ipa ipa0 dc 0 ac 0.5
Vgna ina ina0 dc 0 ac 0.5 180
* The servo reaches CMC through 10 Mohm at most, because at 125 C the CMFB switches' junctions
* leak about 1.6 nA into CMC. Across the 1.1 Gohm used before, that left the output level 0.17 V
* low at ff, 125 C.
Bcma xca 0 v = v(vcmr)+10*((v(opa)+v(ona))/2-v(vcm))
Rcma xca sca 1e3
Ccma sca 0 1e6
Rcma2 sca cmca 1e7
Iopa 0 opa dc 0 ac 0
Iona ona 0 dc 0 ac 0

.control
set num_threads=1

* DEVICES HELD IN SATURATION
* Diode-connected devices are saturated by construction and are left out: XM12 of the OTA and, in
* the bias block, XM1, XM3, XM5, XM7, XM17 to XM20, XM23, XM33, XM37, XM44, XM46 and XM48.
set coredev = ( )
set coredev = ( $coredev n.xotaa.xm0.nsg13_lv_nmos n.xotaa.xm1.nsg13_lv_nmos n.xotaa.xm2.nsg13_lv_nmos n.xotaa.xm3.nsg13_lv_pmos )
set coredev = ( $coredev n.xotaa.xm4.nsg13_lv_pmos n.xotaa.xm5.nsg13_lv_pmos n.xotaa.xm6.nsg13_lv_pmos n.xotaa.xm7.nsg13_lv_nmos )
set coredev = ( $coredev n.xotaa.xm8.nsg13_lv_nmos n.xotaa.xm9.nsg13_lv_nmos n.xotaa.xm10.nsg13_lv_nmos n.xotaa.xm11.nsg13_lv_nmos )
set coredev = ( $coredev n.xotaa.xm13.nsg13_lv_pmos n.xotaa.xm14.nsg13_lv_pmos n.xotaa.xm15.nsg13_lv_nmos )
set coredev = ( $coredev n.xotaa.xm16.nsg13_lv_nmos n.xotaa.xm17.nsg13_lv_pmos n.xotaa.xm18.nsg13_lv_pmos )
set pairdev = ( )
set pairdev = ( $pairdev n.xnega.xm5.nsg13_lv_pmos n.xnega.xm6.nsg13_lv_nmos )
set pairdev = ( $pairdev n.xnega.xm7.nsg13_lv_pmos n.xnega.xm8.nsg13_lv_pmos n.xnega.xm9.nsg13_lv_nmos n.xnega.xm10.nsg13_lv_nmos )
set biasdev = ( )
set biasdev = ( $biasdev n.xbias.xm2.nsg13_lv_nmos n.xbias.xm4.nsg13_lv_nmos )
set biasdev = ( $biasdev n.xbias.xm6.nsg13_lv_pmos n.xbias.xm8.nsg13_lv_nmos )
set biasdev = ( $biasdev n.xbias.xm9.nsg13_lv_nmos n.xbias.xm10.nsg13_lv_pmos n.xbias.xm11.nsg13_lv_pmos n.xbias.xm12.nsg13_lv_pmos )
set biasdev = ( $biasdev n.xbias.xm13.nsg13_lv_pmos n.xbias.xm14.nsg13_lv_nmos n.xbias.xm15.nsg13_lv_nmos n.xbias.xm16.nsg13_lv_pmos )
set biasdev = ( $biasdev n.xbias.xm21.nsg13_lv_nmos n.xbias.xm22.nsg13_lv_pmos n.xbias.xm27.nsg13_lv_nmos )
set biasdev = ( $biasdev n.xbias.xm28.nsg13_lv_nmos n.xbias.xm29.nsg13_lv_pmos n.xbias.xm30.nsg13_lv_pmos n.xbias.xm31.nsg13_lv_nmos )
set biasdev = ( $biasdev n.xbias.xm32.nsg13_lv_nmos n.xbias.xm34.nsg13_lv_nmos n.xbias.xm35.nsg13_lv_nmos )
set biasdev = ( $biasdev n.xbias.xm36.nsg13_lv_nmos )
set biasdev = ( $biasdev n.xbias.xm40.nsg13_lv_pmos n.xbias.xm41.nsg13_lv_nmos n.xbias.xm42.nsg13_lv_nmos n.xbias.xm43.nsg13_lv_nmos )
set biasdev = ( $biasdev n.xbias.xm45.nsg13_lv_pmos n.xbias.xm47.nsg13_lv_pmos )
set biasdev = ( $biasdev n.xbias.xm49.nsg13_lv_nmos )

* MARGINS AT EACH OUTPUT LEVEL
* Levels are differential, so 0.25 V is 0.125 V per side. The smallest margin of each group is
* kept for each level, in the order mid-scale, +0.125, -0.125, +0.25 and -0.25 V per side.
let core_room = vector(5)
let pair_room = vector(5)
let bias_room = vector(5)
let level = 0
foreach differential 0 0.25 -0.25 0.5 -0.5
  alter vtga dc = $differential
  op

  * PROBES
  * Every listed device must answer. Where one does not (an extracted cell renumbers its
  * devices), the bench names it and stops with an error instead of printing figures.
  let missing = 0
  foreach d $coredev $pairdev $biasdev
    let m = 1e6
    let m = @{$d}[vds] - @{$d}[vdss]
    if m > 1e5
      let missing = missing + 1
      echo "probe found nothing: $d"
    end
  end
  if missing > 0
    echo "error: $&missing device probes found nothing; no headroom figure printed"
    quit 1
  end

  let room = 10
  foreach d $coredev
    let m = @{$d}[vds] - @{$d}[vdss]
    if m < room
      let room = m
      set coreworst = $d
    end
  end
  let core_room[level] = room
  let room = 10
  foreach d $pairdev
    let m = @{$d}[vds] - @{$d}[vdss]
    if m < room
      let room = m
      set pairworst = $d
    end
  end
  let pair_room[level] = room
  let room = 10
  foreach d $biasdev
    let m = @{$d}[vds] - @{$d}[vdss]
    if m < room
      let room = m
      set biasworst = $d
    end
  end
  let bias_room[level] = room
  echo "level $differential: worst core $coreworst, pair $pairworst, bias $biasworst"
  let level = level + 1
end

* FIGURES
* The pair is expected to leave saturation at 0.25 V per side, so only the core is judged there.
let headroom_core_mv = 1000 * core_room[0]
let headroom_pair_mv = 1000 * pair_room[0]
let headroom_bias_mv = 1000 * bias_room[0]
let headroom_mv = min(headroom_bias_mv, min(headroom_core_mv, headroom_pair_mv))
let headroom_125_core_mv = 1000 * min(core_room[1], core_room[2])
let headroom_125_pair_mv = 1000 * min(pair_room[1], pair_room[2])
let headroom_125_bias_mv = 1000 * min(bias_room[1], bias_room[2])
let headroom_125_mv = min(headroom_125_bias_mv, min(headroom_125_core_mv, headroom_125_pair_mv))
let headroom_250_core_mv = 1000 * min(core_room[3], core_room[4])
echo "headroom_mv = $&headroom_mv"
echo "headroom_core_mv = $&headroom_core_mv"
echo "headroom_pair_mv = $&headroom_pair_mv"
echo "headroom_bias_mv = $&headroom_bias_mv"
echo "headroom_125_mv = $&headroom_125_mv"
echo "headroom_125_core_mv = $&headroom_125_core_mv"
echo "headroom_125_pair_mv = $&headroom_125_pair_mv"
echo "headroom_125_bias_mv = $&headroom_125_bias_mv"
echo "headroom_250_core_mv = $&headroom_250_core_mv"
.endc
.end
