.subckt artpipe_mdac INP INN OUTP OUTN VREFP VREFN VCM THI TLO VBN VBNC VBP VBPC VCMI VCMR VPTN VPTP
+ p1 p1b p1e p1eb p2 p2b STROBE DHI DLO VDDA VSS

* FRONT END
Xsampler INP INN BSPA BSPB BSNA BSNB BFP BFN TOPP TOPN VCMI p1 p1b p1e p1eb VDDA VSS artpipe_sampler

* CAPACITOR DAC
Xcapdac TOPP TOPN BSPA BSPB BSNA BSNB BFP BFN OUTP OUTN VREFP VREFN DHI DLO p1 p2 p2b VDDA VSS artpipe_capdac

* OP-AMP
* The feedback capacitor returns OUTP to TOPP, so TOPP drives the inverting input.
Xopamp TOPN TOPP OUTP OUTN VCM VBN VBNC VBP VBPC VCMR VPTN VPTP p1 p1b p2 p2b VDDA VSS artpipe_opamp

* SUB-CONVERTER
XcompHi INP INN THI TLO STROBE DHI HIB VDDA VSS artpipe_comparator ; above +Vref/4
XcompLo INP INN TLO THI STROBE LOB DLO VDDA VSS artpipe_comparator ; below -Vref/4

* WIRE LOADS
* Routing between the stage's cells, which are drawn one by one and not yet placed together.
Xwtopp TOPP VSS cparasitic c=10f ; top-plate routing
Xwtopn TOPN VSS cparasitic c=10f ; as Xwtopp
Xwoutp OUTP VSS cparasitic c=20f ; residue to the next stage
Xwoutn OUTN VSS cparasitic c=20f ; as Xwoutp

.ends
