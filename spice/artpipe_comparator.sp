.subckt artpipe_comparator INP INN REFP REFN CLK OUTP OUTN VDDA VSS

* CLOCK INVERTER
XM1 CLKB CLK VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1 ; drives the tail and two reset gates
XM2 CLKB CLK VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 ; fast fall starts the decision

* TAIL
XM3 TAIL CLKB VDDA VDDA sg13_lv_pmos w=8u l=0.13u ng=4 ; small drop so the input pairs keep overdrive at 1.08 V

* INPUT PAIRS
* PMOS inputs because a 0.5 V common mode leaves NMOS below threshold at ss, -40 C.
XM4 QA INN TAIL VDDA sg13_lv_pmos w=4u l=0.2u ng=1 ; 2.5 mV sigma each, about 6 fF on the residue
XM5 QA REFP TAIL VDDA sg13_lv_pmos w=4u l=0.2u ng=1 ; matches XM4
XM6 QB INP TAIL VDDA sg13_lv_pmos w=4u l=0.2u ng=1 ; matches XM4
XM7 QB REFN TAIL VDDA sg13_lv_pmos w=4u l=0.2u ng=1 ; matches XM4

* CASCODES
* The input pairs drive the latch nodes through these, with no PMOS latch in the stack. The
* thresholds of a PMOS and an NMOS latch device in series add to about 1.15 V at ss, -40 C, above
* the 1.08 V supply, and such a latch regenerated slowly there.
* Each gate is held low until the other side has won, then the loser's cascode turns off, which
* stops the static current through the loser's latch device.
XM8 XA GA QA QA sg13_lv_pmos w=3u l=0.13u ng=1 ; low resistance so the integration is not slowed
XM9 XB GB QB QB sg13_lv_pmos w=3u l=0.13u ng=1 ; matches XM8

* LATCH
XM10 XA XB VSS VSS sg13_lv_nmos w=2.5u l=0.13u ng=1 ; sinks the input current, so an undecided pair stays under the inverter threshold at tt and ff
XM11 XB XA VSS VSS sg13_lv_nmos w=2.5u l=0.13u ng=1 ; matches XM10

* RESET
XM12 XA CLKB VSS VSS sg13_lv_nmos w=0.2u l=0.13u ng=1 ; clears the latch node, and the input drain through the cascode, within the reset half
XM13 XB CLKB VSS VSS sg13_lv_nmos w=0.2u l=0.13u ng=1 ; matches XM12

* CASCODE GATES
* Minimum inverters, so they add little load to XAB and XBB.
XM14 GB XAB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum, drives one cascode gate
XM15 GB XAB VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1 ; twice XM14, near-equal edges
XM16 GA XBB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ; matches XM14
XM17 GA XBB VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1 ; matches XM15

* OUTPUT LATCH
* Inverters isolate the latch nodes from the set-reset pair, whose input load depends on the held state and would otherwise add hysteresis.
XU1 XAB XA VDDA VSS sg13g2_inv_1 ; same load on both latch nodes in every state
XU2 XBB XB VDDA VSS sg13g2_inv_1 ; matches XU1
XU3 OUTP XAB OUTN VDDA VSS sg13g2_nand2_1 ; holds the decision while the latch resets low
XU4 OUTN XBB OUTP VDDA VSS sg13g2_nand2_1 ; drives a few gate inputs

.ends artpipe_comparator
