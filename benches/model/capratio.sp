* capratio: Cs and Cf of each stage's capacitor DAC from the units' charge in a small-signal run

.param frequency = 1meg

* SUPPLY, REFERENCES AND PHASES
* The DACs sit in the sampling phase, so the reference and feedback switches are open and every
* plate is driven by the bench alone.
VDD vdda 0 {vdd}
VREFP vrefp 0 0.75
VREFN vrefn 0 0.25
VCM vcm 0 0.5
Vp1 p1 0 {vdd}
Vp2 p2 0 0
Vp2b p2b 0 {vdd}
Vdecision decision 0 0

* CAPACITOR DACS
* Each top plate returns to VCM through an ammeter. Each bottom plate has its own source, which
* the control section turns on for one group of units at a time.
Xcapdac1 topp_1 topn_1 bspa_1 bspb_1 bsna_1 bsnb_1 bfp_1 bfn_1 outp_1 outn_1 vrefp vrefn decision decision p1 p2 p2b vdda 0 artpipe_capdac
Vtopp_1 topp_1 vcm 0
Vtopn_1 topn_1 vcm 0
Vpa_1 bspa_1 vcm dc 0 ac 0
Vpb_1 bspb_1 vcm dc 0 ac 0
Vpf_1 bfp_1 vcm dc 0 ac 0
Vna_1 bsna_1 vcm dc 0 ac 0
Vnb_1 bsnb_1 vcm dc 0 ac 0
Vnf_1 bfn_1 vcm dc 0 ac 0
Voutp_1 outp_1 vcm 0
Voutn_1 outn_1 vcm 0

Xcapdac2 topp_2 topn_2 bspa_2 bspb_2 bsna_2 bsnb_2 bfp_2 bfn_2 outp_2 outn_2 vrefp vrefn decision decision p1 p2 p2b vdda 0 artpipe_capdac
Vtopp_2 topp_2 vcm 0
Vtopn_2 topn_2 vcm 0
Vpa_2 bspa_2 vcm dc 0 ac 0
Vpb_2 bspb_2 vcm dc 0 ac 0
Vpf_2 bfp_2 vcm dc 0 ac 0
Vna_2 bsna_2 vcm dc 0 ac 0
Vnb_2 bsnb_2 vcm dc 0 ac 0
Vnf_2 bfn_2 vcm dc 0 ac 0
Voutp_2 outp_2 vcm 0
Voutn_2 outn_2 vcm 0

Xcapdac3 topp_3 topn_3 bspa_3 bspb_3 bsna_3 bsnb_3 bfp_3 bfn_3 outp_3 outn_3 vrefp vrefn decision decision p1 p2 p2b vdda 0 artpipe_capdac
Vtopp_3 topp_3 vcm 0
Vtopn_3 topn_3 vcm 0
Vpa_3 bspa_3 vcm dc 0 ac 0
Vpb_3 bspb_3 vcm dc 0 ac 0
Vpf_3 bfp_3 vcm dc 0 ac 0
Vna_3 bsna_3 vcm dc 0 ac 0
Vnb_3 bsnb_3 vcm dc 0 ac 0
Vnf_3 bfn_3 vcm dc 0 ac 0
Voutp_3 outp_3 vcm 0
Voutn_3 outn_3 vcm 0

Xcapdac4 topp_4 topn_4 bspa_4 bspb_4 bsna_4 bsnb_4 bfp_4 bfn_4 outp_4 outn_4 vrefp vrefn decision decision p1 p2 p2b vdda 0 artpipe_capdac
Vtopp_4 topp_4 vcm 0
Vtopn_4 topn_4 vcm 0
Vpa_4 bspa_4 vcm dc 0 ac 0
Vpb_4 bspb_4 vcm dc 0 ac 0
Vpf_4 bfp_4 vcm dc 0 ac 0
Vna_4 bsna_4 vcm dc 0 ac 0
Vnb_4 bsnb_4 vcm dc 0 ac 0
Vnf_4 bfn_4 vcm dc 0 ac 0
Voutp_4 outp_4 vcm 0
Voutn_4 outn_4 vcm 0

Xcapdac5 topp_5 topn_5 bspa_5 bspb_5 bsna_5 bsnb_5 bfp_5 bfn_5 outp_5 outn_5 vrefp vrefn decision decision p1 p2 p2b vdda 0 artpipe_capdac
Vtopp_5 topp_5 vcm 0
Vtopn_5 topn_5 vcm 0
Vpa_5 bspa_5 vcm dc 0 ac 0
Vpb_5 bspb_5 vcm dc 0 ac 0
Vpf_5 bfp_5 vcm dc 0 ac 0
Vna_5 bsna_5 vcm dc 0 ac 0
Vnb_5 bsnb_5 vcm dc 0 ac 0
Vnf_5 bfn_5 vcm dc 0 ac 0
Voutp_5 outp_5 vcm 0
Voutn_5 outn_5 vcm 0

Xcapdac6 topp_6 topn_6 bspa_6 bspb_6 bsna_6 bsnb_6 bfp_6 bfn_6 outp_6 outn_6 vrefp vrefn decision decision p1 p2 p2b vdda 0 artpipe_capdac
Vtopp_6 topp_6 vcm 0
Vtopn_6 topn_6 vcm 0
Vpa_6 bspa_6 vcm dc 0 ac 0
Vpb_6 bspb_6 vcm dc 0 ac 0
Vpf_6 bfp_6 vcm dc 0 ac 0
Vna_6 bsna_6 vcm dc 0 ac 0
Vnb_6 bsnb_6 vcm dc 0 ac 0
Vnf_6 bfn_6 vcm dc 0 ac 0
Voutp_6 outp_6 vcm 0
Voutn_6 outn_6 vcm 0

.csparam frequency = {frequency}

.control
set num_threads=1

* UNIT CHARGES
* Group a drives one Cs unit of each side, group b the other, group f both Cf pairs. A 1 V
* drive puts a charge C on the top plate, so C is the top plate's current over 2 pi f.
let omega = 2 * pi * frequency
foreach group a b f
  foreach k 1 2 3 4 5 6
    alter @vp{$group}_{$k}[acmag] = 1
    alter @vn{$group}_{$k}[acmag] = 1
  end
  ac lin 1 $&frequency $&frequency
  set plot_$group = $curplot
  foreach k 1 2 3 4 5 6
    alter @vp{$group}_{$k}[acmag] = 0
    alter @vn{$group}_{$k}[acmag] = 0
  end
end

* RATIOS
* An AC run that fails leaves no new plot, so each group's plot must show its own drive alone.
let complete = 0
let drive_a = abs({$plot_a}.v(bspa_1)) - abs({$plot_a}.v(bspb_1)) - abs({$plot_a}.v(bfp_1))
let drive_b = abs({$plot_b}.v(bspb_1)) - abs({$plot_b}.v(bspa_1)) - abs({$plot_b}.v(bfp_1))
let drive_f = abs({$plot_f}.v(bfp_1)) - abs({$plot_f}.v(bspa_1)) - abs({$plot_f}.v(bspb_1))
if (drive_a gt 0.999) & (drive_b gt 0.999) & (drive_f gt 0.999)
  let complete = 1
end
if complete ne 1
  echo "capratio: an AC run did not complete"
  quit 1
end
let ratios = vector(6) * 0
foreach k 1 2 3 4 5 6
  let sampling = 0
  let feedback = 1
  let sampling = abs(imag({$plot_a}.i(vtopp_$k) + {$plot_a}.i(vtopn_$k) + {$plot_b}.i(vtopp_$k) + {$plot_b}.i(vtopn_$k)))
  let feedback = abs(imag({$plot_f}.i(vtopp_$k) + {$plot_f}.i(vtopn_$k)))
  let ratios[$k - 1] = sampling / feedback
end
if minimum(ratios) le 0
  echo "capratio: a ratio could not be read"
  quit 1
end
foreach k 1 2 3 4 5 6
  let ratio = ratios[$k - 1]
  echo "stage{$k}_ratio = $&ratio"
end
.endc
.end
