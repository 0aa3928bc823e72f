.subckt artpipe_bias IREF VBN VBNC VBP VBPC VCMI VDDA VSS

* INPUT MIRROR
XM1 IREF IREF VSS VSS sg13_lv_nmos w=4u l=0.5u ; 20 uA, two units of 2u/0.5u per 10 uA

* SIMPLE PMOS REFERENCE
XM2 PS IREF VSS VSS sg13_lv_nmos w=4u l=0.5u ; 20 uA
XM3 PS PS VDDA VDDA sg13_lv_pmos w=8u l=0.5u ; 20 uA, starts the cascode gates

* CASCODE GATES
XM4 VBPC IREF VSS VSS sg13_lv_nmos w=2u l=0.5u ; 10 uA
XM5 VBPC VBPC VDDA VDDA sg13_lv_pmos w=0.8u l=1u ; narrow diode sets the PMOS source Vds
XM6 VBNC PS VDDA VDDA sg13_lv_pmos w=8u l=0.5u ; 20 uA
XM7 VBNC VBNC X7 VSS sg13_lv_nmos w=6u l=0.3u ; cascode replica
XM19 X7 X7 VSS VSS sg13_lv_nmos w=40u l=2u ng=4 ; weak-inversion diode, sets the sink Vds and falls with temperature like the output level

* PMOS REFERENCE
XM8 N8 IREF VSS VSS sg13_lv_nmos w=4u l=0.5u ; 20 uA
XM9 VBP VBNC N8 VSS sg13_lv_nmos w=6u l=0.3u ; cascode
XM10 VBP VBPC P10 VDDA sg13_lv_pmos w=12u l=0.3u ; cascode, diode taken at its drain
XM11 P10 VBP VDDA VDDA sg13_lv_pmos w=8u l=0.5u ; PMOS unit is 4u/0.5u per 10 uA

* NMOS REFERENCE
XM12 P12 VBP VDDA VDDA sg13_lv_pmos w=8u l=0.5u ; 20 uA
XM13 VBN VBPC P12 VDDA sg13_lv_pmos w=12u l=0.3u ; cascode
XM14 VBN VBNC N14 VSS sg13_lv_nmos w=12u l=0.3u ng=2 ; cascode, diode taken at its drain, wide because its drain sits at VBN
XM15 N14 VBN VSS VSS sg13_lv_nmos w=4u l=0.5u ; NMOS unit is 2u/0.5u per 10 uA

* INPUT COMMON MODE
XM16 VCMI VBP VDDA VDDA sg13_lv_pmos w=32u l=0.5u ng=4 ; 80 uA, refills the top plates of six stages at start-up
XM17 VCMI VCMI S18 VSS sg13_lv_nmos w=40u l=0.3u ng=4 ; input device replica at its current density
XM18 S18 S18 VSS VSS sg13_lv_nmos w=80u l=2u ng=8 ; tail headroom, weak inversion, scaled with XM16
XC1 VCMI VSS cap_cmim w=26u l=26u ; 1 pF against top-plate kickback
.ends
