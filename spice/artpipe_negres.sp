.subckt artpipe_negres OUTP OUTN VBN VBP VDDA VSS

* STARVING BIAS
XM1 PR VBN VSS VSS sg13_lv_nmos w=0.44u l=0.5u ; 2.2 uA copy of the second-stage bias, sets the cancellation
XM2 PR PR VDDA VDDA sg13_lv_pmos w=20u l=2u ng=2 ; weak inversion, low Vdsat for the PMOS tail
XM3 NR VBP VDDA VDDA sg13_lv_pmos w=0.88u l=0.5u ; 2.2 uA copy of the second-stage bias, sets the cancellation
XM4 NR NR VSS VSS sg13_lv_nmos w=10u l=2u ng=2 ; weak inversion, low Vdsat for the NMOS tail

* STARVING SOURCES
XM5 TP PR VDDA VDDA sg13_lv_pmos w=20u l=2u ng=2 ; 2.2 uA, matched to XM2
XM6 TN NR VSS VSS sg13_lv_nmos w=10u l=2u ng=2 ; 2.2 uA, matched to XM4

* CROSS-COUPLED INVERTERS
XM7 OUTP OUTN TP TP sg13_lv_pmos w=48u l=0.5u ng=4 ; wide so Vsg stays low at ss, own well
XM8 OUTN OUTP TP TP sg13_lv_pmos w=48u l=0.5u ng=4 ; wide so Vsg stays low at ss, own well
XM9 OUTP OUTN TN VSS sg13_lv_nmos w=3.5u l=1u ; narrow, keeps the conducting side saturated at 0.125 V swing
XM10 OUTN OUTP TN VSS sg13_lv_nmos w=3.5u l=1u ; narrow, keeps the conducting side saturated at 0.125 V swing
.ends
