.subckt artpipe_opamp INP INN OUTP OUTN VCM VBN VBNC VBP VBPC p1 p1b p2 p2b VDDA VSS
Xota INP INN OUTP OUTN CMC VBN VBNC VBP VBPC VDDA VSS artpipe_ota
Xnegres OUTP OUTN VBN VBP VDDA VSS artpipe_negres
Xcmfb OUTP OUTN CMC VCM VBN p1 p1b p2 p2b VDDA VSS artpipe_cmfb
.ends
