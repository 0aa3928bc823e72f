.subckt artpipe_cmfb OUTP OUTN CMC VCM CMREF p1 p1b p2 p2b VDDA VSS

* SENSE CAPACITORS
XC1 CMC OUTP cap_cmim w=4.5u l=4.5u ; 30 fF
XC2 CMC OUTN cap_cmim w=4.5u l=4.5u ; 30 fF

* REFRESH CAPACITORS
XC3 BP AP cap_cmim w=3.2u l=3.2u ; 15 fF
XC4 BN AN cap_cmim w=3.2u l=3.2u ; 15 fF

* REFRESH SWITCHES
XM1 AP p1 VCM VSS sg13_lv_nmos w=1u l=0.13u ; minimum switch, 15 fF settles well within the phase
XM2 AP p1b VCM VDDA sg13_lv_pmos w=2u l=0.13u ; twice the NMOS width for equal on-resistance
XM3 AN p1 VCM VSS sg13_lv_nmos w=1u l=0.13u ; minimum switch, 15 fF settles well within the phase
XM4 AN p1b VCM VDDA sg13_lv_pmos w=2u l=0.13u ; twice the NMOS width for equal on-resistance
XM5 BP p1 CMREF VSS sg13_lv_nmos w=1u l=0.13u ; minimum switch, 15 fF settles well within the phase
XM6 BP p1b CMREF VDDA sg13_lv_pmos w=2u l=0.13u ; twice the NMOS width for equal on-resistance
XM7 BN p1 CMREF VSS sg13_lv_nmos w=1u l=0.13u ; minimum switch, 15 fF settles well within the phase
XM8 BN p1b CMREF VDDA sg13_lv_pmos w=2u l=0.13u ; twice the NMOS width for equal on-resistance

* TRANSFER SWITCHES
XM9 AP p2 OUTP VSS sg13_lv_nmos w=1u l=0.13u ; minimum switch, the charge moves within the phase
XM10 AP p2b OUTP VDDA sg13_lv_pmos w=2u l=0.13u ; twice the NMOS width for equal on-resistance
XM11 AN p2 OUTN VSS sg13_lv_nmos w=1u l=0.13u ; minimum switch, the charge moves within the phase
XM12 AN p2b OUTN VDDA sg13_lv_pmos w=2u l=0.13u ; twice the NMOS width for equal on-resistance
XM13 BP p2 CMC VSS sg13_lv_nmos w=1u l=0.13u ; minimum switch, the charge moves within the phase
XM14 BP p2b CMC VDDA sg13_lv_pmos w=2u l=0.13u ; twice the NMOS width for equal on-resistance
XM15 BN p2 CMC VSS sg13_lv_nmos w=1u l=0.13u ; minimum switch, the charge moves within the phase
XM16 BN p2b CMC VDDA sg13_lv_pmos w=2u l=0.13u ; twice the NMOS width for equal on-resistance
.ends
