.subckt pair INP INN OUT VB VSS
XM1 X INP TAIL VSS sg13_lv_nmos w=10u l=0.3u ng=2 ; two fingers
XM2 OUT INN TAIL VSS sg13_lv_nmos w=5u l=0.3u
XM0 TAIL VB VSS VSS sg13_lv_nmos w=4u l=0.5u
XC1 X OUT cap_cmim w=4.5u l=4.5u
.ends
