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

.ends
