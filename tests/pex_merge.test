package require tcltest 2.5
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts pex_merge.tcl]
set cases [file join $here cases]
set scratch [makeDirectory pex_scratch]

proc merge_file {raw} {
    global cases scratch
    set path [file join $scratch pair.spice]
    file delete $path
    set found [pex::read_magic $raw]
    pex::write $path pair [pex::read_schematic $cases/pex_schematic.sp pair] \
        [pex::merge [dict get $found devices]] [dict get $found capacitors]
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# NUMBERS
test number-1 {SPICE suffixes, milli included} -body {
    list [pex::number 2.04p] [pex::number 0.13104m] [pex::number 7.1206e-15] [pex::number 1meg]
} -result {2.04e-12 0.00013104 7.1206e-15 1000000.0}

test number-2 {a bare suffix is no number} -body {
    pex::number p
} -returnCodes error -result {'p' is not a number}

# KNOWN NETLIST
# Two fingers of XM1 turned opposite ways, a shorted dummy, a lone finger each of XM2 and XM0,
# a MIM capacitor and three wiring capacitors, one of them with Magic's floating remark.
test known-1 {fingers merged with junctions summed per side, dummy dropped, schematic names} -body {
    merge_file $cases/pex_magic.spice
} -result {* pair: Magic extraction, parallel fingers merged, shorted dummies dropped
.subckt pair INP INN OUT VB VSS
XM1 X INP TAIL VSS sg13_lv_nmos w=10u l=0.3u ng=2 ad=1.9p pd=10.76u as=3.4p ps=21.36u
XM2 TAIL INN OUT VSS sg13_lv_nmos w=5u l=0.3u ng=1 ad=1.7p pd=10.68u as=1.7p ps=10.68u
XM0 TAIL VB VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1 ad=0.76p pd=4.38u as=1.36p ps=8.68u
XC1 X OUT cap_cmim l=4.5u w=4.5u
C1 X TAIL 2.5f
C2 OUT VSS 0.1p
C3 INP INN 1.25f
.ends pair
}

test known-2 {a device with both sides on one net takes half of each sum} -body {
    set devices [pex::merge [list \
        {name X0 nets {A G A B} model sg13_lv_pmos params {} w 2e-6 l 1e-6 ad 1e-12 as 2e-12 pd 4e-6 ps 6e-6} \
        {name X1 nets {A G A B} model sg13_lv_pmos params {} w 2e-6 l 1e-6 ad 3e-12 as 2e-12 pd 6e-6 ps 4e-6}]]
    set path [file join $scratch moscap.spice]
    pex::write $path moscap {ports {A G B} devices {}} $devices {}
    set handle [open $path r]
    set text [lindex [split [read $handle] \n] 2]
    close $handle
    set text
} -result {X0 A G A B sg13_lv_pmos w=4u l=1u ng=2 ad=4p pd=10u as=4p ps=10u}

# BAD INPUT
test bad-1 {a cut-off line fails} -body {
    pex::read_magic $cases/pex_garbled.spice
} -returnCodes error -match glob -result {no w in 'X2 *}

test bad-2 {a device without a width fails} -body {
    set path [makeFile "X0 D G S B sg13_lv_nmos ad=1p pd=1u as=1p ps=1u l=0.3u" nowidth.spice $scratch]
    pex::read_magic $path
} -returnCodes error -match glob -result {no w in *}

test bad-3 {a line that is neither device nor capacitor fails} -body {
    set path [makeFile "R0 A B 10" resistor.spice $scratch]
    pex::read_magic $path
} -returnCodes error -result {unexpected line 'R0 A B 10'}

test bad-4 {a device that Magic merged already fails} -body {
    set path [makeFile "X0 D G S B sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=5u l=0.3u M=8" premerged.spice $scratch]
    pex::read_magic $path
} -returnCodes error -match glob -result {Magic merged *}

test bad-5 {a port on no device of the layout fails} -body {
    set path [makeFile "X0 OUT INP INN VSS sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=5u l=0.3u" noport.spice $scratch]
    set found [pex::read_magic $path]
    pex::write [file join $scratch noport_out.spice] pair [pex::read_schematic $cases/pex_schematic.sp pair] \
        [pex::merge [dict get $found devices]] {}
} -returnCodes error -result {no device of the layout reaches the port VB}

test bad-6 {an empty netlist fails} -body {
    pex::read_magic [makeFile "* nothing" empty.spice $scratch]
} -returnCodes error -match glob -result {* holds no device}

removeDirectory pex_scratch
cleanupTests
