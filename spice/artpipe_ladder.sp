.subckt artpipe_ladder VREFP VREFN T2 T3 T4 T5 T6 VSS

* SEGMENTS
XR1 VREFN T1 VSS rppd w=1u l=8u b=0 ; 2.1 kohm, 30 uA through the string
XR2 T1 T2 VSS rppd w=1u l=8u b=0 ; equal segment, 1 um wide for matching
XR3 T2 T3 VSS rppd w=1u l=8u b=0 ; equal segment
XR4 T3 T4 VSS rppd w=1u l=8u b=0 ; equal segment
XR5 T4 T5 VSS rppd w=1u l=8u b=0 ; equal segment
XR6 T5 T6 VSS rppd w=1u l=8u b=0 ; equal segment
XR7 T6 T7 VSS rppd w=1u l=8u b=0 ; equal segment
XR8 T7 VREFP VSS rppd w=1u l=8u b=0 ; equal segment

* TAP DECOUPLING
XC2 T2 VSS cap_cmim w=26u l=26u ; 1 pF, two flash comparators
XC3 T3 VSS cap_cmim w=26u l=26u ; 1 pF, six comparators kick at once for about 3 mV
XC4 T4 VSS cap_cmim w=26u l=26u ; 1 pF, flash middle comparator
XC5 T5 VSS cap_cmim w=26u l=26u ; 1 pF, as T3
XC6 T6 VSS cap_cmim w=26u l=26u ; 1 pF, two flash comparators

.ends artpipe_ladder
