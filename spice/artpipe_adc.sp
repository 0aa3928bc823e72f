.subckt artpipe_adc VINP VINN VREFP VREFN VCM IREF CLK
+ D14 D13 D12 D11 D10 D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 VDDA VDDD VSS

* CLOCK AND BIAS
Xclkgen CLK p1 p1b p1e p1eb p2 p2b p2e p2eb s1 s2 VDDD VSS artpipe_clkgen
Xbias IREF VBN VBNC VBP VBPC VCMI VCMR VCMR VPTN VPTP VDDA VSS artpipe_bias
Xladder VREFP VREFN T2 T3 T4 T5 T6 VSS artpipe_ladder

* PIPELINE
* Odd stages sample on p1 and even stages on p2, so even stages take the phases swapped.
Xstage1 VINP VINN R1P R1N VREFP VREFN VCM T5 T3 VBN VBNC VBP VBPC VCMI VCMR VPTN VPTP
+ p1 p1b p1e p1eb p2 p2b s1 D1 D0 VDDA VSS artpipe_mdac
Xstage2 R1P R1N R2P R2N VREFP VREFN VCM T5 T3 VBN VBNC VBP VBPC VCMI VCMR VPTN VPTP
+ p2 p2b p2e p2eb p1 p1b s2 D3 D2 VDDA VSS artpipe_mdac
Xstage3 R2P R2N R3P R3N VREFP VREFN VCM T5 T3 VBN VBNC VBP VBPC VCMI VCMR VPTN VPTP
+ p1 p1b p1e p1eb p2 p2b s1 D5 D4 VDDA VSS artpipe_mdac
Xstage4 R3P R3N R4P R4N VREFP VREFN VCM T5 T3 VBN VBNC VBP VBPC VCMI VCMR VPTN VPTP
+ p2 p2b p2e p2eb p1 p1b s2 D7 D6 VDDA VSS artpipe_mdac
Xstage5 R4P R4N R5P R5N VREFP VREFN VCM T5 T3 VBN VBNC VBP VBPC VCMI VCMR VPTN VPTP
+ p1 p1b p1e p1eb p2 p2b s1 D9 D8 VDDA VSS artpipe_mdac
Xstage6 R5P R5N R6P R6N VREFP VREFN VCM T5 T3 VBN VBNC VBP VBPC VCMI VCMR VPTN VPTP
+ p2 p2b p2e p2eb p1 p1b s2 D11 D10 VDDA VSS artpipe_mdac

* FLASH
* The flash decides with the odd stages, at the end of stage 6's amplify phase.
Xflash R6P R6N T2 T4 T6 s1 D14 D13 D12 VDDA VSS artpipe_flash

* WIRE LOADS
Xwp1 p1 VSS cparasitic c=150f ; phase lines along six stages
Xwp1b p1b VSS cparasitic c=150f ; as Xwp1
Xwp1e p1e VSS cparasitic c=150f ; as Xwp1
Xwp1eb p1eb VSS cparasitic c=150f ; as Xwp1
Xwp2 p2 VSS cparasitic c=150f ; as Xwp1
Xwp2b p2b VSS cparasitic c=150f ; as Xwp1
Xwp2e p2e VSS cparasitic c=150f ; as Xwp1
Xwp2eb p2eb VSS cparasitic c=150f ; as Xwp1
Xws1 s1 VSS cparasitic c=80f ; strobe lines
Xws2 s2 VSS cparasitic c=80f ; as Xws1
.ends
