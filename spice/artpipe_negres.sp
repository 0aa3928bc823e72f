.subckt artpipe_negres OUTP OUTN VPTN VPTP VDDA VSS

* STARVING SOURCES
* Both tails copy the PTAT reference at its own density, so the pair's weak-inversion gm holds over
* temperature. The mirrors are long and wide because their mismatch sets the cancellation spread.
XM5 TP VPTP VDDA VDDA sg13_lv_pmos w=40u l=4u ng=4 ; PMOS tail, equal to the NMOS tail so the pair is current-neutral
XM6 TN VPTN VSS VSS sg13_lv_nmos w=40u l=2u ng=4 ; NMOS tail, PTAT copy

* CROSS-COUPLED INVERTERS
* All four devices are saturated at mid-scale. At 0.125 V per side the devices on the low side
* leave saturation when hot (143 mV into triode at ff, 125 C), so the boost fades there and the
* core's own gain carries the stage.
XM7 OUTP OUTN TP TP sg13_lv_pmos w=48u l=0.5u ng=4 ; wide so Vsg stays low at ss, own well
XM8 OUTN OUTP TP TP sg13_lv_pmos w=48u l=0.5u ng=4 ; wide so Vsg stays low at ss, own well
XM9 OUTP OUTN TN VSS sg13_lv_nmos w=3.5u l=1u ; narrow, sets the NMOS half's share of the cancellation with the tail
XM10 OUTN OUTP TN VSS sg13_lv_nmos w=3.5u l=1u ; as XM9
.ends
