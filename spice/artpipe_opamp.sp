.subckt artpipe_opamp INP INN OUTP OUTN VCM VBN VBNC VBP VBPC VCMR VPTN VPTP p1 p1b p2 p2b VDDA VSS
Xota INP INN OUTP OUTN CMC VBN VBNC VBP VBPC VDDA VSS artpipe_ota
Xnegres OUTP OUTN VPTN VPTP VDDA VSS artpipe_negres
Xcmfb OUTP OUTN CMC VCM VCMR p1 p1b p2 p2b VDDA VSS artpipe_cmfb
.ends
