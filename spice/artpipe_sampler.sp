.subckt artpipe_sampler INP INN BSPA BSPB BSNA BSNB BFP BFN TOPP TOPN VCMI p1 p1b p1e p1eb VDDA VSS

* RELEASE DELAYS
XDLY1 p1bd p1b VDDA VSS sg13g2_dlygate4sd3_1 ; grounds the bootstrap plates after the gates have fallen
XDLY1E p1ebd p1eb VDDA VSS sg13g2_dlygate4sd3_1 ; as XDLY1

* INPUT SWITCHES P
XINP INP BSPA p1 p1b p1bd GATEP VDDA VSS artpipe_bootsw ; driver and the BSPA pair
XMNPB BSPB GATEP INP VSS sg13_lv_nmos w=8u l=0.13u ng=2 ; same pair as inside the driver
XMPPB BSPB p1b INP VDDA sg13_lv_pmos w=4u l=0.13u ng=1 ; same pair as inside the driver
XMNPF BFP GATEP INP VSS sg13_lv_nmos w=16u l=0.13u ng=4 ; twice the unit for the 150 fF Cf
XMPPF BFP p1b INP VDDA sg13_lv_pmos w=8u l=0.13u ng=2 ; twice the unit for the 150 fF Cf

* INPUT SWITCHES N
XINN INN BSNA p1 p1b p1bd GATEN VDDA VSS artpipe_bootsw ; as XINP
XMNNB BSNB GATEN INN VSS sg13_lv_nmos w=8u l=0.13u ng=2 ; as XMNPB
XMPNB BSNB p1b INN VDDA sg13_lv_pmos w=4u l=0.13u ng=1 ; same pair as inside the driver
XMNNF BFN GATEN INN VSS sg13_lv_nmos w=16u l=0.13u ng=4 ; as XMNPF
XMPNF BFN p1b INN VDDA sg13_lv_pmos w=8u l=0.13u ng=2 ; twice the unit for the 150 fF Cf

* TOP PLATE SWITCHES
* One driver referenced to VCMI serves both top plates. The TOPN pair copies the driver's own
* TOPP pair, so the released channel charge stays common mode.
XTOP VCMI TOPP p1e p1eb p1ebd GATET VDDA VSS artpipe_bootsw ; driver and the TOPP pair, referenced to VCMI
XMNTN TOPN GATET VCMI VSS sg13_lv_nmos w=8u l=0.13u ng=2 ; same pair as inside the driver
XMPTN TOPN p1eb VCMI VDDA sg13_lv_pmos w=4u l=0.13u ng=1 ; same pair as inside the driver

* SHORTING PAIRS
* The shorting devices come in two halves facing opposite ways. A single multi-finger device has
* unequal drain and source junctions and leaves a 4 mV residue offset.
XMNSH1 TOPP GATET TOPN VSS sg13_lv_nmos w=8u l=0.13u ng=2 ; sets the differential path
XMNSH2 TOPN GATET TOPP VSS sg13_lv_nmos w=8u l=0.13u ng=2 ; as XMNSH1, facing the other way
XMPSH1 TOPP p1eb TOPN VDDA sg13_lv_pmos w=4u l=0.13u ng=1 ; half the NMOS width, parallel PMOS of the short
XMPSH2 TOPN p1eb TOPP VDDA sg13_lv_pmos w=4u l=0.13u ng=1 ; half the NMOS width, parallel PMOS of the short
.ends
