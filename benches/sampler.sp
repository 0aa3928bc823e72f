sampler tracking and bootstrap stress
.param vcm=0.5

* SUPPLY AND CLOCKS
VDD vdda 0 {vdd}
VP1 p1s 0 pulse(0 {vdd} 2n 100p 100p 16n 33.33n)
VP1B p1bs 0 pulse({vdd} 0 2n 100p 100p 16n 33.33n)
VP1E p1es 0 pulse(0 {vdd} 2n 100p 100p 15.5n 33.33n)
VP1EB p1ebs 0 pulse({vdd} 0 2n 100p 100p 15.5n 33.33n)
VP2 p2s 0 pulse(0 {vdd} 18.6n 100p 100p 15.6n 33.33n)
VP2B p2bs 0 pulse({vdd} 0 18.6n 100p 100p 15.6n 33.33n)
RP1 p1s p1 50
RP1B p1bs p1b 50
RP1E p1es p1e 50
RP1EB p1ebs p1eb 50
RP2 p2s p2 50
RP2B p2bs p2b 50

* INPUT
* Six levels per side at VCMI 0.47 V, then again at 0.82 V. A 10 mV step per side lands 8 ns into each p1.
VINP inps 0 pwl(
+ 0n 0.25 10n 0.25 10.02n 0.26 30.33n 0.26 32.33n 0.35 43.33n 0.35
+ 43.35n 0.36 63.66n 0.36 65.66n 0.45 76.66n 0.45 76.68n 0.46 96.99n 0.46
+ 98.99n 0.55 109.99n 0.55 110.01n 0.56 130.32n 0.56 132.32n 0.65 143.32n 0.65
+ 143.34n 0.66 163.65n 0.66 165.65n 0.75 176.65n 0.75 176.67n 0.76 196.98n 0.76
+ 198.98n 0.25 209.98n 0.25 210n 0.26 230.31n 0.26 232.31n 0.35 243.31n 0.35
+ 243.33n 0.36 263.64n 0.36 265.64n 0.45 276.64n 0.45 276.66n 0.46 296.97n 0.46
+ 298.97n 0.55 309.97n 0.55 309.99n 0.56 330.3n 0.56 332.3n 0.65 343.3n 0.65
+ 343.32n 0.66 363.63n 0.66 365.63n 0.75 376.63n 0.75 376.65n 0.76 )
VINN inns 0 pwl(
+ 0n 0.75 10n 0.75 10.02n 0.74 30.33n 0.74 32.33n 0.65 43.33n 0.65
+ 43.35n 0.64 63.66n 0.64 65.66n 0.55 76.66n 0.55 76.68n 0.54 96.99n 0.54
+ 98.99n 0.45 109.99n 0.45 110.01n 0.44 130.32n 0.44 132.32n 0.35 143.32n 0.35
+ 143.34n 0.34 163.65n 0.34 165.65n 0.25 176.65n 0.25 176.67n 0.24 196.98n 0.24
+ 198.98n 0.75 209.98n 0.75 210n 0.74 230.31n 0.74 232.31n 0.65 243.31n 0.65
+ 243.33n 0.64 263.64n 0.64 265.64n 0.55 276.64n 0.55 276.66n 0.54 296.97n 0.54
+ 298.97n 0.45 309.97n 0.45 309.99n 0.44 330.3n 0.44 332.3n 0.35 343.3n 0.35
+ 343.32n 0.34 363.63n 0.34 365.63n 0.25 376.63n 0.25 376.65n 0.24 )
RINP inps inp 25
RINN inns inn 25

* REFERENCES AND COMMON MODE
VREFP vrefp 0 0.75
VREFN vrefn 0 0.25
VCMI vcmis 0 pwl(
+ 0n 0.47 196.98n 0.47 198.98n 0.82 )
RCMI vcmis vcmi 100
VCM vcm 0 {vcm}
ROUTP vcm outp 1k
ROUTN vcm outn 1k
VDHI dhi 0 0
VDLO dlo 0 0

* FRONT END AND CAPACITORS
XDUT inp inn bspa bspb bsna bsnb bfp bfn topp topn vcmi p1 p1b p1e p1eb vdda 0 artpipe_sampler
XDAC topp topn bspa bspb bsna bsnb bfp bfn outp outn vrefp vrefn dhi dlo p1 p2 p2b vdda 0 artpipe_capdac
COPP topp 0 20f ; op-amp input
COPN topn 0 20f
.ic v(topp)=0.47 v(topn)=0.47

.control
set num_threads=1
set units = ( xdut.xinp xdut.xinn xdut.xtop xdac.xfbp xdac.xfbn xdac.xeq )
set nmos = ( xmn xmnbot xmnbotr xmntrk xmnlock xmnhold xmntrim xmnrel1 xmnrel2 xmnrel3 )
set pmos = ( xmp xmpchg xmpon xmplock )
set passn = ( xmnpb xmnpf xmnnb xmnnf xmntn xmnsh1 xmnsh2 )
set passp = ( xmppb xmppf xmpnb xmpnf xmptn xmpsh1 xmpsh2 )
save inp inn bspa bspb bsna bsnb bfp bfn topp topn vcmi vdda
foreach s $units
 save {$s}.boot {$s}.bottom
 foreach m $nmos
  save @n.{$s}.{$m}.nsg13_lv_nmos[vgs] @n.{$s}.{$m}.nsg13_lv_nmos[vds]
 end
 foreach m $pmos
  save @n.{$s}.{$m}.nsg13_lv_pmos[vgs] @n.{$s}.{$m}.nsg13_lv_pmos[vds]
 end
end
foreach m $passn
 save @n.xdut.{$m}.nsg13_lv_nmos[vgs] @n.xdut.{$m}.nsg13_lv_nmos[vds]
end
foreach m $passp
 save @n.xdut.{$m}.nsg13_lv_pmos[vgs] @n.xdut.{$m}.nsg13_lv_pmos[vds]
end
foreach s xinp xinn xtop
 save @n.xdut.{$s}.xmn.nsg13_lv_nmos[vth] @n.xdut.{$s}.xmn.nsg13_lv_nmos[gds] @n.xdut.{$s}.xmp.nsg13_lv_pmos[gds]
end
save @n.xdut.xmnsh1.nsg13_lv_nmos[vth]
tran 5p 402.96n 0 20p

* PROBES
* Every node and device vector saved above must exist. Where one does not (an extracted cell
* renames its devices and inner nodes), the bench names it and stops with an error instead of
* printing figures, so its rows fail.
let missing = 0
foreach s $units
 let chk = 0
 let chk = v({$s}.boot) - v({$s}.bottom)
 if length(chk) < 2
  let missing = missing + 1
  echo "probe found nothing: {$s}.boot or {$s}.bottom"
 end
 foreach m $nmos
  let chk = 0
  let chk = @n.{$s}.{$m}.nsg13_lv_nmos[vgs] + @n.{$s}.{$m}.nsg13_lv_nmos[vds]
  if length(chk) < 2
   let missing = missing + 1
   echo "probe found nothing: {$s}.{$m}"
  end
 end
 foreach m $pmos
  let chk = 0
  let chk = @n.{$s}.{$m}.nsg13_lv_pmos[vgs] + @n.{$s}.{$m}.nsg13_lv_pmos[vds]
  if length(chk) < 2
   let missing = missing + 1
   echo "probe found nothing: {$s}.{$m}"
  end
 end
end
foreach m $passn
 let chk = 0
 let chk = @n.xdut.{$m}.nsg13_lv_nmos[vgs] + @n.xdut.{$m}.nsg13_lv_nmos[vds]
 if length(chk) < 2
  let missing = missing + 1
  echo "probe found nothing: xdut.{$m}"
 end
end
foreach m $passp
 let chk = 0
 let chk = @n.xdut.{$m}.nsg13_lv_pmos[vgs] + @n.xdut.{$m}.nsg13_lv_pmos[vds]
 if length(chk) < 2
  let missing = missing + 1
  echo "probe found nothing: xdut.{$m}"
 end
end
foreach s xinp xinn xtop
 let chk = 0
 let chk = @n.xdut.{$s}.xmn.nsg13_lv_nmos[vth] + @n.xdut.{$s}.xmn.nsg13_lv_nmos[gds] + @n.xdut.{$s}.xmp.nsg13_lv_pmos[gds]
 if length(chk) < 2
  let missing = missing + 1
  echo "probe found nothing: xdut.{$s} threshold or conductance"
 end
end
let chk = 0
let chk = @n.xdut.xmnsh1.nsg13_lv_nmos[vth]
if length(chk) < 2
 let missing = missing + 1
 echo "probe found nothing: xdut.xmnsh1 threshold"
end
if missing > 0
 echo "error: $&missing probes found nothing; no figures printed"
 quit 1
end

* TERMINAL STRESS
* Each device keeps the largest of its three terminal pairs at every time point, so the worst
* one can be timed as well as sized.
let vgsmax = 0
let wvec = 0*v(vdda)
foreach s $units
 let unitmax = 0
 set unitworst = "xcb"
 let pm = abs(v({$s}.boot) - v({$s}.bottom))
 let pair = vecmax(pm)
 if pair > vgsmax
  let vgsmax = pair
  let wvec = pm
  set worst = "{$s} xcb"
 end
 foreach m $nmos
  let vgs = @n.{$s}.{$m}.nsg13_lv_nmos[vgs]
  let vds = @n.{$s}.{$m}.nsg13_lv_nmos[vds]
  let pm = abs(vgs)
  let pm = pm + (abs(vds) - pm)*(abs(vds) gt pm)
  let pm = pm + (abs(vgs - vds) - pm)*(abs(vgs - vds) gt pm)
  let pair = vecmax(pm)
  if pair > unitmax
   let unitmax = pair
   set unitworst = "{$m}"
  end
  if pair > vgsmax
   let vgsmax = pair
   let wvec = pm
   set worst = "{$s} {$m}"
  end
 end
 foreach m $pmos
  let vgs = @n.{$s}.{$m}.nsg13_lv_pmos[vgs]
  let vds = @n.{$s}.{$m}.nsg13_lv_pmos[vds]
  let pm = abs(vgs)
  let pm = pm + (abs(vds) - pm)*(abs(vds) gt pm)
  let pm = pm + (abs(vgs - vds) - pm)*(abs(vgs - vds) gt pm)
  let pair = vecmax(pm)
  if pair > unitmax
   let unitmax = pair
   set unitworst = "{$m}"
  end
  if pair > vgsmax
   let vgsmax = pair
   let wvec = pm
   set worst = "{$s} {$m}"
  end
 end
 echo "unit {$s} worst pair $&unitmax in $unitworst"
end
foreach m $passn
 let vgs = @n.xdut.{$m}.nsg13_lv_nmos[vgs]
 let vds = @n.xdut.{$m}.nsg13_lv_nmos[vds]
 let pm = abs(vgs)
 let pm = pm + (abs(vds) - pm)*(abs(vds) gt pm)
 let pm = pm + (abs(vgs - vds) - pm)*(abs(vgs - vds) gt pm)
 let pair = vecmax(pm)
 if pair > vgsmax
  let vgsmax = pair
  let wvec = pm
  set worst = "xdut {$m}"
 end
end
foreach m $passp
 let vgs = @n.xdut.{$m}.nsg13_lv_pmos[vgs]
 let vds = @n.xdut.{$m}.nsg13_lv_pmos[vds]
 let pm = abs(vgs)
 let pm = pm + (abs(vds) - pm)*(abs(vds) gt pm)
 let pm = pm + (abs(vgs - vds) - pm)*(abs(vgs - vds) gt pm)
 let pair = vecmax(pm)
 if pair > vgsmax
  let vgsmax = pair
  let wvec = pm
  set worst = "xdut {$m}"
 end
end
let excess = wvec - v(vdda)
let above = excess gt 0
meas tran worst_peak max excess
meas tran above_s integ above from=1n to=402n
let over_vdd_mv = 1000*worst_peak
let over_vdd_ps = 1e12*above_s

* OVERDRIVE, ON-RESISTANCE AND TRACKING PER CYCLE
let ovmin = 10
let ovtopmin = 10
let ronmax = 0
let rontopmax = 0
let taumax = 0
let qcs = v(bspa) - v(topp) - v(bsna) + v(topn)
let qcf = v(bfp) - v(topp) - v(bfn) + v(topn)
let k = 0
while k < 12
 let tbias = 9.5n + k*33.33n
 let tstep = 10n + k*33.33n
 let tend = 17.2n + k*33.33n
 foreach s xinp xinn
  meas tran vgsnow find @n.xdut.{$s}.xmn.nsg13_lv_nmos[vgs] at=$&tbias
  meas tran vthnow find @n.xdut.{$s}.xmn.nsg13_lv_nmos[vth] at=$&tbias
  meas tran gnnow find @n.xdut.{$s}.xmn.nsg13_lv_nmos[gds] at=$&tbias
  meas tran gpnow find @n.xdut.{$s}.xmp.nsg13_lv_pmos[gds] at=$&tbias
  let ov = vgsnow - vthnow
  let ron = 1/(gnnow + gpnow)
  if ov < ovmin
   let ovmin = ov
  end
  if ron > ronmax
   let ronmax = ron
  end
 end
 foreach s xtop.xmn xmnsh1
  meas tran vgsnow find @n.xdut.{$s}.nsg13_lv_nmos[vgs] at=$&tbias
  meas tran vthnow find @n.xdut.{$s}.nsg13_lv_nmos[vth] at=$&tbias
  let ov = vgsnow - vthnow
  if ov < ovtopmin
   let ovtopmin = ov
  end
 end
 meas tran gnnow find @n.xdut.xtop.xmn.nsg13_lv_nmos[gds] at=$&tbias
 meas tran gpnow find @n.xdut.xtop.xmp.nsg13_lv_pmos[gds] at=$&tbias
 let ron = 1/(gnnow + gpnow)
 if ron > rontopmax
  let rontopmax = ron
 end
 foreach q qcs qcf
  meas tran qstart find {$q} at=$&tstep
  meas tran qend find {$q} at=$&tend
  let level2 = qstart + (qend - qstart)*(1 - exp(-2))
  let level4 = qstart + (qend - qstart)*(1 - exp(-4))
  meas tran t2 when {$q}=$&level2 td=$&tstep cross=1
  meas tran t4 when {$q}=$&level4 td=$&tstep cross=1
  let tau = (t4 - t2)/2
  if tau > taumax
   let taumax = tau
  end
 end
 let k = k + 1
end

let ov_min_mv = 1000*ovmin
let ov_top_min_mv = 1000*ovtopmin
let tau_ps = 1e12*taumax
echo "ov_min_mv = $&ov_min_mv"
echo "ron_max_ohm = $&ronmax"
echo "vgs_max_v = $&vgsmax"
echo "worst terminal pair in $worst"
echo "over_vdd_mv = $&over_vdd_mv"
echo "over_vdd_ps = $&over_vdd_ps"
echo "tau_ps = $&tau_ps"
echo "ov_top_min_mv = $&ov_top_min_mv"
echo "ron_top_max_ohm = $&rontopmax"
.endc
.end
