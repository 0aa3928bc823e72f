.subckt artpipe_bias IREF VBN VBNC VBP VBPC VCMI VCMR VCMRS VPTN VPTP VDDA VSS

* INPUT MIRROR
XM1 IREF IREF VSS VSS sg13_lv_nmos w=4u l=0.5u ; 20 uA, two units of 2u/0.5u per 10 uA
XC8 IREF VSS cap_cmim w=13u l=13u ; about 0.25 pF on the mirror gate line, which had only gate capacitance behind an ideal current source; without it the startup run at tt, 125 C and the ramp at ff stopped on 'Timestep too small' once the PMOS tail reference ran at eight tails, and at 1 pF the core read 89.6% 100 ns after the ramp at tt, -40 C (design failures note)

* SIMPLE PMOS REFERENCE
XM2 PS IREF VSS VSS sg13_lv_nmos w=4u l=0.5u ; 20 uA
XM3 PS PS VDDA VDDA sg13_lv_pmos w=8u l=0.5u ; 20 uA, starts the cascode gates

* CASCODE GATES
XM4 VBPC IREF VSS VSS sg13_lv_nmos w=2u l=0.5u ; 10 uA
XM5 VBPC VBPC VDDA VDDA sg13_lv_pmos w=0.8u l=1u ; narrow diode sets the PMOS source Vds
XC6 VBPC VDDA cap_cmim w=26u l=26u ; 1 pF holds the PMOS cascode gates of six op-amps against the folding nodes' swing; without it the residue rang slowly after the main settling (design failures note)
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

* PTAT REFERENCE
* Weak-inversion pair at a 1:4 density ratio across XR1, so the current is n kT ln(4) / (q R).
XM20 VPTC VPTC VSS VSS sg13_lv_nmos w=40u l=2u ng=4 ; weak inversion, unit density of the pair tails
XM21 PPT VPTC SPT VSS sg13_lv_nmos w=160u l=2u ng=16 ; four times XM20
XR1 SPT VSS VSS rppd w=0.5u l=18.6u b=1 ; 19.4 kohm, rppd for its flat temperature coefficient
XM22 VPTC PPT VDDA VDDA sg13_lv_pmos w=20u l=4u ng=2 ; long, so both branches see the same current at any supply
XM23 PPT PPT VDDA VDDA sg13_lv_pmos w=20u l=4u ng=2 ; matches XM22

* PAIR TAIL REFERENCE
* About 43% PTAT and 57% a copy of IREF at 27 C. A pure PTAT tail over-compensates, because the
* core's output conductance falls with temperature, and it carries the resistor's corner spread.
* The reference runs at four tails' current, so that its diode moves the six tails' gates within
* the start-up time. At one tail's current, behind a core that did not overshoot, VPTN held 3% of
* its current 100 ns after the ramp at ss, -40 C. XM80 charges VPTN while the PTAT kick is on.
XM50 VPTN VPTN VSS VSS sg13_lv_nmos w=160u l=2u ng=16 ; unit density of the pair tails, four units
XM51 VPTN PPT VDDA VDDA sg13_lv_pmos w=26.8u l=4u ng=4 ; four thirds of the PTAT current
XM52 VPTN VBP VDDA VDDA sg13_lv_pmos w=3.08u l=1u ng=4 ; constant share from IREF, four units of 0.77u, so the narrow-width shift matches
XM80 N80 VBP VDDA VDDA sg13_lv_pmos w=4u l=0.5u ; start-up charge for VPTN, 11.5 uA peak at tt, 27 C
XM81 VPTN STB N80 VDDA sg13_lv_pmos w=1u l=1u ; switch, as XM79
XC2 VPTN VSS cap_cmim w=20u l=20u ; 0.6 pF holds the six pair tails against clock coupling

* PTAT PMOS GATE
* The copy is cascoded so that it works at the Vds of the NMOS tails. Without the cascode, drain
* voltage alone moves a 2 um weak-inversion device by about 45%.
* It runs at eight tails' current, and XM82 pulls VPTP while the PTAT kick is on, because VPTP
* (about 10.6 pF of PMOS tails) moves only once VPTN is up. 100 ns after the ramp VPTP read 56 to
* 61% of its current at one tail's current (125 C), 83.8% at four (ss, 125 C), and at eight without
* XM82 92.2% (ss, -40 C).
XM35 NPC VPTN VSS VSS sg13_lv_nmos w=320u l=2u ng=32 ; copy of the tail reference at the tail density, eight units
XM36 VPTP VBNC NPC VSS sg13_lv_nmos w=80u l=0.3u ng=8 ; holds XM35 near the tail Vds
XM37 VPTP VPTP VDDA VDDA sg13_lv_pmos w=320u l=4u ng=32 ; diode at the PMOS tail density, eight units
XC4 VPTP VDDA cap_cmim w=20u l=20u ; 0.6 pF to the supply it is referred to

* PTAT START-UP
* The kick is released at a fixed fraction of the cell's own operating current. XM70 is 2.5 times
* XM26 and degenerated like XM21, so it carries more than XM26 until the cell reaches about two
* thirds of its operating current, at every corner and temperature, and about 20% less at the
* operating point. XM71 and XM72 return its current to STA against XM26. Leakage at 125 C lifts
* both copies together and no longer releases the kick early. STA rests a few kT/q above VSS, so
* two inverters drive the kick and hold it fully off.
* The kick is a set of limited currents, one pulled from PPT and one pushed into VPTC, so both
* gate nodes of the cell are charged together, with one into VPTN and one pulled from VPTP for the
* pair's tail references. A kick on PPT alone, unlimited, drove PPT far past
* its level while VPTC lagged, and the core reached up to 1.75 times its current 100 ns after the
* ramp before the slow loop brought it back.
XM24 STA VBP VDDA VDDA sg13_lv_pmos w=0.5u l=16u ; about 60 nA, holds STA high at zero current on a slow ramp
XC7 STA VDDA cap_cmim w=5u l=5u ; about 50 fF, STA follows a fast supply ramp; at 8 fF STA reached only 0.4 of the supply at ss, -40 C and the kick came after the ramp
XM26 STA VPTC VSS VSS sg13_lv_nmos w=20u l=2u ng=2 ; half of XM20
XM70 DS VPTC SDS VSS sg13_lv_nmos w=50u l=2u ng=5 ; 2.5 times XM26
XR2 SDS R23 VSS rppd w=0.5u l=18.6u b=1 ; two units of XR1, as XR1 at half the current
XR3 R23 VSS VSS rppd w=0.5u l=18.6u b=1 ; as XR2
XM71 DS DS VDDA VDDA sg13_lv_pmos w=2u l=2u ; small, so DS follows the supply ramp
XM72 STA DS VDDA VDDA sg13_lv_pmos w=2u l=2u ; matches XM71
XM73 STB STA VDDA VDDA sg13_lv_pmos w=0.5u l=2u ; inverter, long against its crossing current
XM74 STB STA VSS VSS sg13_lv_nmos w=0.5u l=2u ; as XM73
XM75 STC STB VDDA VDDA sg13_lv_pmos w=0.5u l=2u ; as XM73
XM76 STC STB VSS VSS sg13_lv_nmos w=0.5u l=2u ; as XM73
XM25 PPT STC N25 VSS sg13_lv_nmos w=0.5u l=1u ; kick switch on PPT, narrow against leakage at 125 C: at 4u/0.5u the three switches raised the core by 5% at ff, 125 C
XM77 N25 IREF VSS VSS sg13_lv_nmos w=2u l=0.5u ; kick limit, 8.6 uA peak at tt, 27 C
XM78 N78 VBP VDDA VDDA sg13_lv_pmos w=6u l=0.5u ; kick limit into VPTC, 14.3 uA peak at tt, 27 C
XM79 VPTC STB N78 VDDA sg13_lv_pmos w=1u l=1u ; kick switch on VPTC, kept near W/L of 1 against leakage
XM82 VPTP STC N82 VSS sg13_lv_nmos w=0.5u l=1u ; kick switch on VPTP, narrow as XM25
XM83 N82 IREF VSS VSS sg13_lv_nmos w=4u l=0.5u ; kick limit on VPTP, twice XM77; with the reference at four tails, XM77's size gave 96.8% at ss, 125 C and 91.8% at ff, 125 C 100 ns after the ramp

* CMFB REFERENCE
* A quarter-scale replica of both folding nodes gives the CMC level at which the first stage is
* balanced, with the OTA's own mirror ratios. Every replica device works at the drain voltage of
* the device it copies: the controlled share is a diode taken through the PMOS cascode, so FR sits
* at the folding-node level, and an amplifier holds the control diode XM33 at that share's gate
* level OR by driving VCMR. A plain diode at VCMR ran XM34 at 0.31 V against 0.77 V on XM11 and
* left the reference 30 mV off at ff, 125 C. XM34's gate is brought out as VCMRS and joined to VCMR
* one level up, so that a testbench can break the amplifier's loop there.
XM27 TR VBN VSS VSS sg13_lv_nmos w=4u l=0.5u ; tail, a quarter of XM0
XM28 FR VCMI TR VSS sg13_lv_nmos w=20u l=0.3u ng=4 ; both input devices, a quarter
XM29 FR VBP VDDA VDDA sg13_lv_pmos w=12u l=0.5u ng=2 ; fixed shares XM3 and XM4, a quarter
XM30 FR OR VDDA VDDA sg13_lv_pmos w=4u l=0.3u ; controlled shares XM13 and XM14, a quarter
XM40 OR VBPC FR VDDA sg13_lv_pmos w=12u l=0.3u ng=2 ; cascodes XM5 and XM6, a quarter
XM31 OR VBNC BR VSS sg13_lv_nmos w=10u l=0.3u ng=2 ; cascodes XM7 and XM8, a quarter
XM32 BR VBN VSS VSS sg13_lv_nmos w=4u l=0.5u ; sinks XM9 and XM10, a quarter
XM33 DR DR VDDA VDDA sg13_lv_pmos w=4u l=0.3u ; control diode XM12, a quarter
XM34 DR VCMRS VSS VSS sg13_lv_nmos w=2.18u l=0.5u ; control device XM11, 25% over a quarter, which centres the output common mode over the nine corner points with the CMFB switches' charge
XC3 VCMR VSS cap_cmim w=20u l=20u ; 0.6 pF against refresh kickback, and the reference loop's dominant pole

* REFERENCE AMPLIFIER
* Symmetrical OTA, because VCMR must swing from 0.28 V to 0.47 V while its inputs sit near 0.7 V.
* It carries 20 uA so that VCMR is settled within 0.1 us of the supply ramp. At 5 uA it took
* 0.15 us, and the first amplify phases of mdac_step saw the common mode still moving.
XM41 TA VBN VSS VSS sg13_lv_nmos w=4u l=0.5u ; 20 uA
XM42 NB DR TA VSS sg13_lv_nmos w=16u l=1u ; weak inversion, leaves the tail 0.15 V at ss, -40 C
XM43 NA OR TA VSS sg13_lv_nmos w=16u l=1u ; matches XM42
XM44 NB NB VDDA VDDA sg13_lv_pmos w=8u l=1u ; long for a small systematic offset
XM45 VCMR NB VDDA VDDA sg13_lv_pmos w=8u l=1u ; matches XM44
XM46 NA NA VDDA VDDA sg13_lv_pmos w=8u l=1u ; matches XM44
XM47 NM NA VDDA VDDA sg13_lv_pmos w=8u l=1u ; matches XM44
XM48 NM NM VSS VSS sg13_lv_nmos w=4u l=1u ; output mirror
XM49 VCMR NM VSS VSS sg13_lv_nmos w=4u l=1u ; matches XM48
* BIAS START-UP
* VBP drives about 8 pF of PMOS gates in six op-amps (estimated from gate areas), which the 20 uA
* reference alone pulled down in 0.2 us at ss, -40 C. Until VBN is up, KICK follows the supply and
* XM62 to XM65 pull VBP, VBPC and VPTP down, which also speeds VBN, VCMI and the pair tails; once
* VBN is up, XM61 holds KICK near VSS (14 mV at ss, -40 C, 26 mV at ff, 125 C).
XM60 KICK VSS VDDA VDDA sg13_lv_pmos w=0.5u l=8u ; weak pull-up, well under the 10 uA that XM61 sinks at VBN
XM61 KICK VBN VSS VSS sg13_lv_nmos w=2u l=0.5u ; one NMOS bias unit senses VBN
XC5 KICK VDDA cap_cmim w=6u l=6u ; about 55 fF, KICK rises with the supply ramp
XM62 VBP KICK VSS VSS sg13_lv_nmos w=2u l=0.5u ; about 0.2 mA kick (estimated), slews the 8 pF in tens of ns; at 4 um it pulled VBP to 5 mV
XM63 VBPC KICK VSS VSS sg13_lv_nmos w=1u l=0.5u ; opens the PMOS cascodes, so XM13 can charge VBN
XM64 VPTP KICK N64 VSS sg13_lv_nmos w=4u l=0.5u ; starts the pair's PMOS tails, about 10 pF of gates, which XM37 alone moves in microseconds; two 4 um in series pull about as one 2 um device: VPTP followed the 2 um device's start-up within 5 mV (scratch start-up deck, ss, -40 C); at 1 um VPTP was 0.79 V when KICK fell
XM65 N64 KICK VSS VSS sg13_lv_nmos w=4u l=0.5u ; stacked under XM64 so that the pair leaks less at ff, 125 C: pair_cancel 82.2% there against 82.6% with one 2 um device (design failures note)
.ends
