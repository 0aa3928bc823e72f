set cell artpipe_bootsw
set root [pwd]
file mkdir $root/build/layout
load $cell -silent
drc off

# PLACEMENT GRID
# Devices stand in one row on y = 0, each in its own guard ring. Drains and
# sources leave on metal3 stubs for the metal4 tracks below the row, gates on
# metal2 stubs for the metal3 tracks above it.
set pitch 0.51
set edge -0.5
set same_gap 0.6
set well_gap 1.2

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

proc cut {type x y {half 0.1}} {
    rect $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc pin {name layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# DEVICES
# name type w nf gate {strip nets, left to right}; w is the total width
set row {
    XMP      pmos 4   1 ONB   {B A}
    XMPLOCK  pmos 0.5 1 ON    {LOCK VDDA}
    well
    XMN      nmos 8   2 GATE  {B A B}
    XMNTRK   nmos 6   1 GATE  {A BOTTOM}
    XMNHOLD  nmos 0.5 1 GATE  {LOCK BOTTOM}
    XMNCOMP  nmos 3   1 ON    {GATE GATE}
    well
    XMPON    pmos 1.5 1 LOCK  {GATE BOOT}
    XMPCHG   pmos 6   2 GATE  {VDDA BOOT VDDA}
    well
    XMNREL1  nmos 5   1 BOOT  {GATE MID1}
    XMNREL2  nmos 5   1 VDDA  {MID1 MID2}
    XMNREL3  nmos 5   1 ONB   {MID2 VSS}
    XMNLOCK  nmos 1   1 ON    {LOCK BOTTOM}
    XMNTRIM  nmos 1.5 1 ONB   {LOCK LOCK}
    XMNBOT   nmos 5   1 ONBD  {BOTTOM FOOT}
    XMNBOTR  nmos 5   1 ONB   {FOOT VSS}
}

# TRACKS
set lower {B -0.8 GATE -0.8 MID2 -0.8 FOOT -0.8 A -1.6 BOOT -1.6 MID1 -1.6 LOCK -2.4 BOTTOM -3.2 VDDA -4.0}
set upper {GATE 7.4 BOOT 7.4 LOCK 8.1 ON 8.8 ONB 9.5 ONBD 10.2}
set rail_vss {-1.3 -0.4}
set rail_vdd {10.8 11.7}
set leftpins {A/lower B/lower GATE/upper ON/upper ONB/upper ONBD/upper}
set stack_y 11.2

# PLACEMENT
set x 0.0
set groups {}
set group_start 0.0
set group_type {}
set first 1
foreach item [split [string trim $row] \n] {
    set item [string trim $item]
    if {$item eq "well"} {
        lappend groups [list $group_type $group_start $x]
        set x [expr {$x + $well_gap}]
        set group_start $x
        set first 1
        continue
    }
    lassign $item name type w nf gate nets
    if {!$first} { set x [expr {$x + $same_gap}] }
    set first 0
    set width [expr {$pitch * ($nf + 2)}]
    set wf [expr {double($w) / $nf}]

    # Narrow devices keep metal2 off their strips: the generator puts it
    # within 0.12 um of the gate contact's metal2 (M2.b).
    set options {}
    if {$wf < 0.75} { set options {viasrc 0 viadrn 0} }

    box values $x 0 $x 0
    magic::gencell sg13g2::sg13_lv_$type $name w $wf l 0.13 nf $nf guard 1 conn_gates 1 {*}$options
    set cx [expr {$x + $width / 2.0}]
    set cy [expr {$wf / 2.0 + 0.59}]
    dict set device $name [list $type $wf $nf $gate $nets $cx $cy]
    set group_type $type
    set x [expr {$x + $width}]
}
lappend groups [list $group_type $group_start $x]
set row_end $x
set right [expr {$row_end + 0.75}]

# STUBS
set segments {}
proc reach {net level xpos} {
    global segments
    set key $net/$level
    if {[dict exists $segments $key]} {
        lassign [dict get $segments $key] lo hi
        dict set segments $key [list [expr {min($lo, $xpos)}] [expr {max($hi, $xpos)}]]
    } else {
        dict set segments $key [list $xpos $xpos]
    }
}

set rail_mid [expr {([lindex $rail_vss 0] + [lindex $rail_vss 1]) / 2.0}]
set vdd_mid [expr {([lindex $rail_vdd 0] + [lindex $rail_vdd 1]) / 2.0}]

dict for {name data} $device {
    lassign $data type wf nf gate nets cx cy

    # Drains and sources
    set i 0
    foreach net $nets {
        set sx [expr {$cx + ($i - $nf / 2.0) * $pitch}]
        incr i
        if {$wf < 0.75} {
            # Pad grows outward only, away from the gate contacts.
            set outward [expr {$sx < $cx ? -1 : 1}]
            rect metal2 [expr {$sx - 0.15}] [expr {$cy - 0.1}] [expr {$sx + 0.15}] [expr {$cy + 0.1}]
            rect metal2 $sx [expr {$cy - 0.1}] [expr {$sx + $outward * 0.6}] [expr {$cy + 0.1}]
            cut via1 $sx $cy
        }
        cut via2 $sx $cy
        if {$net eq "VSS"} {
            rect metal3 [expr {$sx - 0.1}] [expr {$rail_mid - 0.15}] [expr {$sx + 0.1}] [expr {$cy + 0.15}]
            cut metal2 $sx $rail_mid 0.2
            cut via2 $sx $rail_mid
            cut via1 $sx $rail_mid
            continue
        }
        set ty [dict get $lower $net]
        rect metal3 [expr {$sx - 0.1}] [expr {$ty - 0.15}] [expr {$sx + 0.1}] [expr {$cy + 0.15}]
        cut via3 $sx $ty
        reach $net lower $sx
    }

    # Gate: fill both contact bars, then a stub up
    set gy [expr {$cy + $wf / 2.0 + 0.22}]
    set bar [expr {$nf == 1 ? 0.255 : $nf * $pitch / 2.0}]
    rect metal2 [expr {$cx - $bar}] [expr {$gy - 0.1}] [expr {$cx + $bar}] [expr {$gy + 0.145}]

    # The bottom bar (0.37 above the ring edge) is otherwise a loose metal2
    # piece under the minimum area (M2.d).
    rect metal2 [expr {$cx - $bar}] 0.0 [expr {$cx + $bar}] [expr {0.37 + 0.1}]

    if {$gate eq "VDDA"} {
        rect metal2 [expr {$cx - 0.1}] $gy [expr {$cx + 0.1}] [expr {$vdd_mid + 0.15}]
        cut via1 $cx $vdd_mid
    } else {
        set ty [dict get $upper $gate]
        rect metal2 [expr {$cx - 0.1}] $gy [expr {$cx + 0.1}] [expr {$ty + 0.15}]
        cut via2 $cx $ty
        reach $gate upper $cx
    }
}

# LINKS
# Metal2 risers in the well gaps join the upper metal3 tracks to the lower
# metal4 tracks.
lassign [lindex $groups 1] type g2_start g2_end
lassign [lindex $groups 2] type g3_start g3_end
set link_gate [expr {$g2_end + 0.2}]
set link_lock [expr {$g2_end + 1.0}]
set link_boot $g3_end
set link_vdda [expr {$g3_end + 0.6}]
set link_bottom [expr {$row_end + 0.35}]

proc drop {net xpos ytop} {
    global lower
    set ty [dict get $lower $net]
    rect metal2 [expr {$xpos - 0.1}] [expr {$ty - 0.15}] [expr {$xpos + 0.1}] [expr {$ytop + 0.15}]
    rect metal3 [expr {$xpos - 0.2}] [expr {$ty - 0.2}] [expr {$xpos + 0.2}] [expr {$ty + 0.2}]
    cut via2 $xpos $ty
    cut via3 $xpos $ty
    reach $net lower $xpos
}

drop GATE $link_gate [dict get $upper GATE]
cut via2 $link_gate [dict get $upper GATE]
reach GATE upper $link_gate

drop LOCK $link_lock [dict get $upper LOCK]
cut via2 $link_lock [dict get $upper LOCK]
reach LOCK upper $link_lock

drop BOOT $link_boot $stack_y
cut via2 $link_boot [dict get $upper BOOT]
reach BOOT upper $link_boot

drop VDDA $link_vdda $vdd_mid
cut via1 $link_vdda $vdd_mid

drop BOTTOM $link_bottom $stack_y

# BOOT nwell ring of XMPON and XMPCHG
rect metal1 [expr {$link_boot - 0.15}] 1.85 [expr {$link_boot + 0.15}] 2.15
cut via1 $link_boot 2.0

# TRACK SEGMENTS
set spans {}
dict for {key span} $segments {
    lassign [split $key /] net level
    lassign $span lo hi
    set lo [expr {[lsearch $leftpins $key] >= 0 ? $edge : $lo - 0.2}]
    set hi [expr {$hi + 0.2}]
    set half [expr {$net eq "A" || $net eq "B" ? 0.25 : 0.2}]
    if {$level eq "lower"} {
        set layer metal4
        set ty [dict get $lower $net]
    } else {
        set layer metal3
        set ty [dict get $upper $net]
    }
    rect $layer $lo [expr {$ty - $half}] $hi [expr {$ty + $half}]
    foreach {other olo ohi} $spans {
        if {[lindex $other 0] eq "$layer$ty" && $lo < $ohi + 0.3 && $hi > $olo - 0.3} {
            puts "track clash: $key with [lindex $other 1]"
        }
    }
    lappend spans [list $layer$ty $key] $lo $hi
    if {[lsearch $leftpins $key] >= 0} {
        pin $net $layer $edge [expr {$ty - $half}] [expr {$edge + 0.4}] [expr {$ty + $half}]
    }
}

# RAILS
rect metal1 $edge [lindex $rail_vss 0] $right [lindex $rail_vss 1]
rect metal1 $edge [lindex $rail_vdd 0] $right [lindex $rail_vdd 1]
pin VSS metal1 $edge [lindex $rail_vss 0] [expr {$edge + 0.4}] [lindex $rail_vss 1]
pin VDDA metal1 $edge [lindex $rail_vdd 0] [expr {$edge + 0.4}] [lindex $rail_vdd 1]

# NMOS rings to VSS
# Short straps at the ring corners; a full-width strip would sit 0.185 um
# from the long bottom gate bars (M1.e).
dict for {name data} $device {
    lassign $data type wf nf gate nets cx cy
    if {$type eq "nmos"} {
        set xl [expr {$cx - $pitch * ($nf + 2) / 2.0}]
        rect metal1 [expr {$xl - 0.22}] [lindex $rail_vss 1] [expr {$xl + 0.08}] 0.08
    }
}

# PMOS rings, joined along their bottom edges
foreach group $groups {
    lassign $group type lo hi
    if {$type eq "pmos"} {
        rect metal1 [expr {$lo - 0.08}] -0.08 [expr {$hi + 0.08}] 0.08
    }
}

# VDDA ring of XMP and XMPLOCK
set xmp_top [expr {4 + 1.18}]
rect metal1 -0.15 [expr {$xmp_top - 0.3}] 0.15 [lindex $rail_vdd 0]

# BOOTSTRAP CAPACITOR
set cap_bottom 12.5
set cap_left [expr {$right - 23.2}]
box values $cap_left $cap_bottom $cap_left $cap_bottom
magic::gencell sg13g2::cap_cmim XCB w 22 l 22

# Top plate: metal6 from the via stack to the plate contact
foreach type {via2 via3 via4} { cut $type $link_boot $stack_y }
foreach layer {metal3 metal4} { cut $layer $link_boot $stack_y 0.2 }
cut via5 $link_boot $stack_y 0.31
rect metal6 [expr {$link_boot - 0.9}] [expr {$stack_y - 0.9}] [expr {$link_boot + 0.9}] [expr {$cap_bottom + 0.8}]

# Bottom plate: metal5 from the via stack to the plate
foreach type {via2 via3 via4} { cut $type $link_bottom $stack_y }
foreach layer {metal3 metal4} { cut $layer $link_bottom $stack_y 0.2 }
rect metal5 [expr {$link_bottom - 0.3}] [expr {$stack_y - 0.3}] [expr {$link_bottom + 0.3}] $cap_bottom

# SAVE
cd $root/build/layout
foreach name [cellname list children $cell] {
    load $name
    save $name
}
load $cell
save $cell
quit -noprompt
