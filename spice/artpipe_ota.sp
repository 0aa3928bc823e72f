.subckt artpipe_ota INP INN OUTP OUTN CMC VBN VBNC VBP VBPC VDDA VSS

* INPUT PAIR
XM1 F1 INP TAIL VSS sg13_lv_nmos w=40u l=0.3u ng=8 ; 40 uA, L for folding-node resistance, wide to lift the tail at ff, 125 C
XM2 F2 INN TAIL VSS sg13_lv_nmos w=40u l=0.3u ng=8 ; 40 uA, L for folding-node resistance, wide to lift the tail at ff, 125 C
XM0 TAIL VBN VSS VSS sg13_lv_nmos w=16u l=0.5u ng=4 ; 80 uA, eight bias units so the folding nodes balance at CMC = VBN

* FOLDING SOURCES
XM3 F1 VBP VDDA VDDA sg13_lv_pmos w=24u l=0.5u ng=4 ; 60 uA fixed share
XM4 F2 VBP VDDA VDDA sg13_lv_pmos w=24u l=0.5u ng=4 ; 60 uA fixed share

* COMMON-MODE CONTROL
XM11 CMD CMC VSS VSS sg13_lv_nmos w=7u l=0.5u ng=2 ; 40 uA at the replica's density, so CMREF still balances the folding nodes
XM12 CMD CMD VDDA VDDA sg13_lv_pmos w=16u l=0.3u ng=2 ; diode, inverts the control, mirrors half into each folding node, short for a high pole at CMD
XM13 F1 CMD VDDA VDDA sg13_lv_pmos w=8u l=0.3u ng=2 ; 20 uA controlled share, a quarter of the node for common-mode loop margin
XM14 F2 CMD VDDA VDDA sg13_lv_pmos w=8u l=0.3u ng=2 ; 20 uA controlled share, a quarter of the node for common-mode loop margin

* CASCODES
XM5 O1 VBPC F1 VDDA sg13_lv_pmos w=24u l=0.3u ng=4 ; 40 uA, density matched to the bias cascode
XM6 O2 VBPC F2 VDDA sg13_lv_pmos w=24u l=0.3u ng=4 ; 40 uA, density matched to the bias cascode
XM7 O1 VBNC B1 VSS sg13_lv_nmos w=20u l=0.3u ng=4 ; 40 uA, wider than the bias replica to lift B1 above the sink's Vdsat at 125 C
XM8 O2 VBNC B2 VSS sg13_lv_nmos w=20u l=0.3u ng=4 ; 40 uA, wider than the bias replica to lift B2 above the sink's Vdsat at 125 C
XM9 B1 VBN VSS VSS sg13_lv_nmos w=8u l=0.5u ng=2 ; 40 uA, four bias units
XM10 B2 VBN VSS VSS sg13_lv_nmos w=8u l=0.5u ng=2 ; 40 uA, four bias units

* OUTPUT STAGE
XM15 OUTP O1 VSS VSS sg13_lv_nmos w=10u l=0.3u ng=2 ; 200 uA, narrow for a Vgs that leaves room for the sink and cascode, L keeps gds flat over temperature
XM16 OUTN O2 VSS VSS sg13_lv_nmos w=10u l=0.3u ng=2 ; 200 uA, narrow for a Vgs that leaves room for the sink and cascode, L keeps gds flat over temperature
XM17 OUTP VBP VDDA VDDA sg13_lv_pmos w=80u l=0.5u ng=8 ; 200 uA, twenty bias units
XM18 OUTN VBP VDDA VDDA sg13_lv_pmos w=80u l=0.5u ng=8 ; 200 uA, twenty bias units

* COMPENSATION
XCC1 B1 OUTP cap_cmim w=11.5u l=11.5u ; 200 fF into the cascode source
XCC2 B2 OUTN cap_cmim w=11.5u l=11.5u ; 200 fF into the cascode source
.ends
