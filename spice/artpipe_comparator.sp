.subckt artpipe_comparator INP INN REFP REFN CLK OUTP OUTN VDDA VSS

* CLOCK INVERTER
XM1 CLKB CLK VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1 ; drives the tail and four reset gates, about 20 fF
XM2 CLKB CLK VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ; fast fall starts the decision

* TAIL
XM3 TAIL CLKB VDDA VDDA sg13_lv_pmos w=8u l=0.13u ng=4 ; small drop so the input pairs keep overdrive at 1.08 V

* INPUT PAIRS
* PMOS inputs because a 0.5 V common mode leaves NMOS below threshold at ss, -40 C.
XM4 QA INN TAIL VDDA sg13_lv_pmos w=4u l=0.2u ng=1 ; 2.5 mV sigma each, about 6 fF on the residue
XM5 QA REFP TAIL VDDA sg13_lv_pmos w=4u l=0.2u ng=1 ; matches XM4
XM6 QB INP TAIL VDDA sg13_lv_pmos w=4u l=0.2u ng=1 ; matches XM4
XM7 QB REFN TAIL VDDA sg13_lv_pmos w=4u l=0.2u ng=1 ; matches XM4

* CASCODES
* Gates at ground hold the input drains near 0.5 V while the latch nodes swing, which keeps kickback off the residue.
XM8 PA VSS QA QA sg13_lv_pmos w=4u l=0.13u ng=1 ; low resistance so the integration is not slowed
XM9 PB VSS QB QB sg13_lv_pmos w=4u l=0.13u ng=1 ; matches XM8

* LATCH
* The latch PMOS sit in their own n-wells tied to source, which lowers their threshold at 1.08 V.
XM10 XA XB PA PA sg13_lv_pmos w=2u l=0.13u ng=1 ; cascodes the integrating node, then regenerates
XM11 XB XA PB PB sg13_lv_pmos w=2u l=0.13u ng=1 ; matches XM10
XM12 XA XB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ; regeneration gm, 0.2 of its mismatch reaches the input
XM13 XB XA VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ; matches XM12

* RESET
XM14 PA CLKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; clears the integrating node within the reset half
XM15 PB CLKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; matches XM14
XM16 XA CLKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; clears the latch output
XM17 XB CLKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; matches XM16

* OUTPUT LATCH
* Inverters isolate the latch nodes from the set-reset pair, whose input load depends on the held state and would otherwise add hysteresis.
XU1 XAB XA VDDA VSS sg13g2_inv_1 ; same load on both latch nodes in every state
XU2 XBB XB VDDA VSS sg13g2_inv_1 ; matches XU1
XU3 OUTP XAB OUTN VDDA VSS sg13g2_nand2_1 ; holds the decision while the latch resets low
XU4 OUTN XBB OUTP VDDA VSS sg13g2_nand2_1 ; drives a few gate inputs

.ends artpipe_comparator
