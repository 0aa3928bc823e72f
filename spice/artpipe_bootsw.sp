.subckt artpipe_bootsw A B ON ONB ONBD GATE VDDA VSS

* SWITCH
XMN B GATE A VSS sg13_lv_nmos w=8u l=0.13u ng=2 ; 0.18 kohm with the PMOS at ss, one 75 fF plate
XMP B ONB A VDDA sg13_lv_pmos w=4u l=0.13u ng=1 ; carries the upper levels where body effect weakens the NMOS

* BOOTSTRAP CAPACITOR
XCB BOOT BOTTOM cap_cmim w=22u l=22u ; 0.73 pF for up to 40 um of pass gate on GATE

* PRECHARGE
XMPCHG VDDA GATE BOOT BOOT sg13_lv_pmos w=6u l=0.13u ng=2 ; also clamps BOOT to VDDA while the released plate is kicked by XMNBOT

* BOTTOM PLATE RESET
* The plate is held only while both ONB and ONBD are high. XMNBOTR lets it go as ONB falls, before
* GATE rises, because XMNTRK would otherwise join A to VSS. XMNBOT grounds it after the delay,
* once GATE has fallen at turn-off.
XMNBOT BOTTOM ONBD FOOT VSS sg13_lv_nmos w=5u l=0.13u ng=1 ; carries no gate charge, and the off phase leaves 16 ns to reset the plate
XMNBOTR FOOT ONB VSS VSS sg13_lv_nmos w=5u l=0.13u ng=1 ; as XMNBOT

* GATE DRIVE
XMNTRK A GATE BOTTOM VSS sg13_lv_nmos w=6u l=0.13u ng=1 ; lifts the bottom plate to A within 0.3 ns
XMPON GATE LOCK BOOT BOOT sg13_lv_pmos w=1.5u l=0.13u ng=1 ; slow on purpose, so the bottom plate can follow
XMNLOCK LOCK ON BOTTOM VSS sg13_lv_nmos w=1u l=0.13u ng=1 ; pulls LOCK to the bottom plate while ON is high
XMNHOLD LOCK GATE BOTTOM VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; holds LOCK at A, so the PMOS sees at most VDD
XMPLOCK LOCK ON VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 ; releases LOCK to VDDA while ON is low

* The rising ON edge couples LOCK above VDDA through XMNLOCK and XMPLOCK. A dummy gate on ONB
* takes the same charge back out.
XMNTRIM LOCK ONB LOCK VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 ; overlap matched to the two ON gates

* The falling ONB and LOCK edges pull GATE and the release stack below VSS through XMNREL3 and
* XMPON, which puts XMNREL1 and XMNREL2 above VDD. A gate on ON puts the charge back.
XMNCOMP GATE ON GATE VSS sg13_lv_nmos w=3u l=0.13u ng=1 ; 3u of overlap, sized to the charge it returns

* GATE RELEASE
XMNREL1 GATE BOOT MID1 VSS sg13_lv_nmos w=5u l=0.13u ng=1 ; gate on BOOT splits the drop over three devices
XMNREL2 MID1 VDDA MID2 VSS sg13_lv_nmos w=5u l=0.13u ng=1 ; middle of the stack, gate at VDDA
XMNREL3 MID2 ONB VSS VSS sg13_lv_nmos w=5u l=0.13u ng=1 ; three in series still beat XMPON at turn-off
.ends
