* noise: sampled noise of one stage, the op-amp in its amplify loop and kT/C of the sampling

* LOOP VALUES
* Cs and Cf are two 75 fF units each per side. Rs and Rf give the loop its DC point and are
* noiseless, so that only the stage's own devices make noise.
.param gain = 2
.param rf = 1G
.param rs = {rf / (gain - 1)}
* The band runs from about the corner of the 1 Gohm path on 150 fF, 1 kHz, to 100 GHz.
.param start = 1k
.param stop = 100g

* SUPPLY, BIAS AND CLOCKS
* The loop stands in the amplify phase, p2 high.
VDD vdda 0 {vdd}
IREF vdda iref 20u
Xbias iref vbn vbnc vbp vbpc vcmi vcmr vcmr vptn vptp vdda 0 artpipe_bias
VCM vcm 0 0.5
Vp1 p1 0 0
Vp1b p1b 0 {vdd}
Vp2 p2 0 {vdd}
Vp2b p2b 0 0

.include $ROOT/spice/artpipe_opamp.sp

* AMPLIFY LOOP
* The Cs bottom plates sit on ideal sources, as on the references, whose common mode follows the
* output's so that the summing nodes sit at VCMI (see transfer). The CMFB servo is as in transfer.
Vx x 0 dc 0 ac 1
Xopamp topn topp outp outn vcm vbn vbnc vbp vbpc vcmr vptn vptp p1 p1b p2 p2b vdda 0 artpipe_opamp
Boutcm outcm 0 v = (v(outp) + v(outn)) / 2
Bsourcep sourcep 0 v = ((rs + rf) * v(vcmi) - rs * v(outcm)) / rf - v(x) / (2 * (gain - 1))
Bsourcen sourcen 0 v = ((rs + rf) * v(vcmi) - rs * v(outcm)) / rf + v(x) / (2 * (gain - 1))
XCSPA topp sourcep cap_cmim w=7.02u l=7.02u
XCSPB topp sourcep cap_cmim w=7.02u l=7.02u
XCFP1 topp outp cap_cmim w=7.02u l=7.02u
XCFP2 topp outp cap_cmim w=7.02u l=7.02u
XCSNA topn sourcen cap_cmim w=7.02u l=7.02u
XCSNB topn sourcen cap_cmim w=7.02u l=7.02u
XCFN1 topn outn cap_cmim w=7.02u l=7.02u
XCFN2 topn outn cap_cmim w=7.02u l=7.02u
Rsp sourcep topp {rs} noisy=0
Rfp outp topp {rf} noisy=0
Rsn sourcen topn {rs} noisy=0
Rfn outn topn {rf} noisy=0
Bservo servo 0 v = v(vcmr) + 0.2 * tanh(50 * (v(outcm) - v(vcm)))
Rservo servo xopamp.cmc 1e7 noisy=0
.nodeset v(outp)=0.5 v(outn)=0.5

* WIRE AND NEXT-STAGE LOADS
* The next stage samples onto its four units a side through its input switches, with its top
* plates held at VCMI. The switches are 60 ohm, which with the 300 fF gives 18 ps, about the front
* end's tracking time constant at tt. They are noiseless, because their own noise is the next
* stage's kT/C. The noise is read on the next stage's plates, where the switches limit the band:
* read on OUTP and OUTN, the band from 10 GHz to 100 GHz held 2.6% of the power, and here 0.7%.
Xwtopp topp 0 cparasitic c=10f
Xwtopn topn 0 cparasitic c=10f
Xwoutp outp 0 cparasitic c=20f
Xwoutn outn 0 cparasitic c=20f
Rnextp outp nextp 60 noisy=0
Rnextn outn nextn 60 noisy=0
XNEXTP1 vcmi nextp cap_cmim w=7.02u l=7.02u
XNEXTP2 vcmi nextp cap_cmim w=7.02u l=7.02u
XNEXTP3 vcmi nextp cap_cmim w=7.02u l=7.02u
XNEXTP4 vcmi nextp cap_cmim w=7.02u l=7.02u
XNEXTN1 vcmi nextn cap_cmim w=7.02u l=7.02u
XNEXTN2 vcmi nextn cap_cmim w=7.02u l=7.02u
XNEXTN3 vcmi nextn cap_cmim w=7.02u l=7.02u
XNEXTN4 vcmi nextn cap_cmim w=7.02u l=7.02u

* SAMPLING CAPACITANCE
* Four units, one side's Cs and Cf, read by their charge for kT/C at the corner.
Vprobe probe 0 dc 0 ac 1
XPROBE1 0 probe cap_cmim w=7.02u l=7.02u
XPROBE2 0 probe cap_cmim w=7.02u l=7.02u
XPROBE3 0 probe cap_cmim w=7.02u l=7.02u
XPROBE4 0 probe cap_cmim w=7.02u l=7.02u

* POLY RESISTOR CHECK
* An rppd unit as in the bias block, fed by a noiseless source, whose noise must be 4kTR.
Icheck 0 check dc 1u ac 1
Xcheck check 0 0 rppd w=0.5u l=18.6u b=1

Btemperature temperature 0 v = temper

.csparam start = {start}
.csparam stop = {stop}
.csparam gain = {gain}

.control
set num_threads=1
* Under KLU the poly resistor check read a density of zero, so the sparse solver is chosen
* whatever the header sets.
option sparse

* CORNER VALUES
* Every figure is declared before the first analysis, so that it lives in the constants plot and
* each analysis updates the same vector.
let boltzmann = 1.380649e-23
let kelvin = 0
let resistance = 0
let capacitance = 0
let closed = 0
let density = 0
let thermal = 0
let resistor_ok = 0
let output_rms = 0
let noise_opamp_uv = 0
let noise_ktc_uv = 0
let noise_uv = 0
let complete = 0
op
let kelvin = v(temperature) + 273.15
let resistance = v(check) / 1u
let closed = abs((v(outp) + v(outn)) / 2 - v(vcm)) lt 0.05
ac lin 1 1meg 1meg
let capacitance = abs(imag(i(vprobe))) / (2 * pi * 1meg)

* POLY RESISTOR NOISE
* A flat band of 1 MHz, so the density is the total's square over the band.
noise v(check) icheck lin 2 1meg 2meg
let density = onoise_total^2 / 1meg
let thermal = 4 * boltzmann * kelvin * resistance
let resistor_ok = (density gt 0.8 * thermal) & (density lt 1.25 * thermal)

* AMPLIFY LOOP NOISE
* The next stage samples the whole output noise, so the sampled rms is the integral over the
* band, referred to the stage input by the stage gain. The check's plots are destroyed first,
* because a noise run that fails leaves the previous total in place.
destroy all
noise v(nextp, nextn) vx dec 20 $&start $&stop
let output_rms = onoise_total
let noise_opamp_uv = 1e6 * output_rms / gain
let noise_ktc_uv = 1e6 * sqrt(2 * boltzmann * kelvin / capacitance)
let noise_uv = sqrt(noise_opamp_uv^2 + noise_ktc_uv^2)

* FIGURES
let complete = resistor_ok & closed & (capacitance gt 0) & (noise_opamp_uv gt 0.1)
if complete ne 1
  echo "noise: a run failed, or the poly resistor check or the loop's operating point is wrong"
  quit 1
end
echo "noise_uv = $&noise_uv"
echo "noise_opamp_uv = $&noise_opamp_uv"
echo "noise_ktc_uv = $&noise_ktc_uv"
.endc
.end
