.subckt artpipe_capdac TOPP TOPN BSPA BSPB BSNA BSNB BFP BFN OUTP OUTN VREFP VREFN DHI DLO p1 p2 p2b VDDA VSS

* SAMPLING CAPACITORS P
XCSPA TOPP BSPA cap_cmim w=7.02u l=7.02u ; 75 fF unit with the edge term
XCSPB TOPP BSPB cap_cmim w=7.02u l=7.02u ; as XCSPA
XCFP1 TOPP BFP cap_cmim w=7.02u l=7.02u ; Cf is two units, 150 fF
XCFP2 TOPP BFP cap_cmim w=7.02u l=7.02u ; Cf is two units, 150 fF

* SAMPLING CAPACITORS N
XCSNA TOPN BSNA cap_cmim w=7.02u l=7.02u ; as XCSPA
XCSNB TOPN BSNB cap_cmim w=7.02u l=7.02u ; as XCSPA
XCFN1 TOPN BFN cap_cmim w=7.02u l=7.02u ; Cf is two units, 150 fF
XCFN2 TOPN BFN cap_cmim w=7.02u l=7.02u ; Cf is two units, 150 fF

* DECISION GATING
* Each plate pair takes its PMOS gate from a NAND with p2late and its NMOS gate from a NOR with
* p2lateb, so no inverter is needed on DHI or DLO.
XNANDLO UPB p2late DLO VDDA VSS sg13g2_nand2_1 ; low in p2 when D = -1
XNORLO DNA p2lateb DLO VDDA VSS sg13g2_nor2_1 ; high in p2 when D >= 0
XINVLOB DNB UPB VDDA VSS sg13g2_inv_1 ; minimum drive for one switch gate
XINVLOA UPA DNA VDDA VSS sg13g2_inv_1 ; minimum drive for one switch gate
XNANDHI UPC p2late DHI VDDA VSS sg13g2_nand2_1 ; low in p2 when D = +1
XNORHI DND p2lateb DHI VDDA VSS sg13g2_nor2_1 ; high in p2 when D <= 0
XINVHIC DNC UPC VDDA VSS sg13g2_inv_1 ; minimum drive for one switch gate
XINVHID UPD DND VDDA VSS sg13g2_inv_1 ; minimum drive for one switch gate

* REFERENCE SWITCHES P
XMPAH BSPA UPA VREFP VDDA sg13_lv_pmos w=20u l=0.13u ng=4 ; 0.45 kohm at ss, 34 ps on 75 fF
XMPAL BSPA DNB VREFN VSS sg13_lv_nmos w=5u l=0.13u ng=2 ; 0.47 kohm at ss
XMPBH BSPB UPC VREFP VDDA sg13_lv_pmos w=20u l=0.13u ng=4 ; as XMPAH
XMPBL BSPB DND VREFN VSS sg13_lv_nmos w=5u l=0.13u ng=2 ; as XMPAL

* REFERENCE SWITCHES N
XMNAH BSNA UPB VREFP VDDA sg13_lv_pmos w=20u l=0.13u ng=4 ; as XMPAH
XMNAL BSNA DNA VREFN VSS sg13_lv_nmos w=5u l=0.13u ng=2 ; as XMPAL
XMNBH BSNB UPD VREFP VDDA sg13_lv_pmos w=20u l=0.13u ng=4 ; as XMPAH
XMNBL BSNB DNC VREFN VSS sg13_lv_nmos w=5u l=0.13u ng=2 ; as XMPAL

* LATE AMPLIFY PHASE
* p2late rises only once p2bd has followed p2b down and falls with p2. The reference switches
* close on it after the feedback switches, and the equalizer stays closed until it rises.
XNORLATE p2late p2b p2bd VDDA VSS sg13g2_nor2_1 ; four gates, XEQ and XDLY1
XINVLATE p2lateb p2late VDDA VSS sg13g2_inv_1 ; four gates and XEQ

* RELEASE DELAYS
XDLY1 p2lated p2late VDDA VSS sg13g2_dlygate4sd3_1 ; grounds the bootstrap plates after the gates have fallen
XDLY2 p2bd p2b VDDA VSS sg13g2_dlygate4sd3_1 ; grounds the bootstrap plates after the gates have fallen

* FEEDBACK SWITCHES
XFBP OUTP BFP p2 p2b p2bd GATEFP VDDA VSS artpipe_bootsw ; one unit, Cf in the loop
XFBN OUTN BFN p2 p2b p2bd GATEFN VDDA VSS artpipe_bootsw ; one unit, Cf in the loop

* OUTPUT EQUALIZE
XEQ OUTP OUTN p2lateb p2late p2lated GATEEQ VDDA VSS artpipe_bootsw ; one unit, shorts the outputs outside p2late
.ends
