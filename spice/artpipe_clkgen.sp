.subckt artpipe_clkgen CLK p1 p1b p1e p1eb p2 p2b p2e p2eb s1 s2 VDDD VSS

* CLOCK INPUT
XU1 clock_bar CLK VDDD VSS sg13g2_inv_2 ; sharpens the bench edge, drives three gates
XU2 clock_true clock_bar VDDD VSS sg13g2_inv_2 ; second polarity, two gates

* NON-OVERLAP LATCH
* Feedback is taken from the far ends of the loaded phase lines, so the gap holds at the switch gates.
XU3 request1 clock_bar p2 VDDD VSS sg13g2_nor2_1 ; phase 1 waits for p2 low
XU4 request2 clock_true p1 VDDD VSS sg13g2_nor2_1 ; phase 2 waits for p1 low

* EARLY PHASE LEAD
XU5 delayed1 request1 VDDD VSS sg13g2_dlygate4sd3_1 ; sets most of the p1e lead
XU6 delayed2 request2 VDDD VSS sg13g2_dlygate4sd3_1 ; matches XU5
XU7 late1 delayed1 VDDD VSS sg13g2_buf_1 ; adds about 50 ps, lead near 0.5 ns at tt
XU8 late2 delayed2 VDDD VSS sg13g2_buf_1 ; matches XU7

* PHASE 1 DRIVERS
XU9 hold1 request1 late1 VDDD VSS sg13g2_or2_1 ; p1 rises with p1e, falls after the delay
XU10 hold1_bar request1 late1 VDDD VSS sg13g2_nor2_1 ; complement of XU9
XU11 early1 request1 VDDD VSS sg13g2_buf_1 ; two stages, as XU9
XU12 early1_bar request1 VDDD VSS sg13g2_inv_1 ; one stage, as XU10
XU13 p1 hold1 VDDD VSS sg13g2_buf_16 ; 1 pF line
XU14 p1b hold1_bar VDDD VSS sg13g2_buf_16 ; 1 pF line
XU15 p1e early1 VDDD VSS sg13g2_buf_16 ; 1 pF line
XU16 p1eb early1_bar VDDD VSS sg13g2_buf_16 ; 1 pF line

* PHASE 2 DRIVERS
XU17 hold2 request2 late2 VDDD VSS sg13g2_or2_1 ; as XU9
XU18 hold2_bar request2 late2 VDDD VSS sg13g2_nor2_1 ; as XU10
XU19 early2 request2 VDDD VSS sg13g2_buf_1 ; as XU11
XU20 early2_bar request2 VDDD VSS sg13g2_inv_1 ; as XU12
XU21 p2 hold2 VDDD VSS sg13g2_buf_16 ; 1 pF line
XU22 p2b hold2_bar VDDD VSS sg13g2_buf_16 ; 1 pF line
XU23 p2e early2 VDDD VSS sg13g2_buf_16 ; 1 pF line
XU24 p2eb early2_bar VDDD VSS sg13g2_buf_16 ; 1 pF line

* STROBES
* Each strobe falls on the clock edge that ends its hold phase, well before its early phase rises again.
XU25 strobe1 p1e clock_true VDDD VSS sg13g2_nor2_1 ; rises after p1e reaches the gates
XU26 strobe2 p2e clock_bar VDDD VSS sg13g2_nor2_1 ; as XU25
XU27 s1 strobe1 VDDD VSS sg13g2_buf_16 ; 0.3 pF, eight comparators, fast rise leaves them decision time
XU28 s2 strobe2 VDDD VSS sg13g2_buf_16 ; as XU27

.ends artpipe_clkgen
