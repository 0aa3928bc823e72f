units microns
set root [pwd]
file mkdir $root/build/layout
set top_cell artpipe_ota
load $top_cell -force
box values 0 0 0 0

source $root/layout/shapes.tcl

# ROWS
# An entry is {name w l nf gate side nets}, with one net for every source
# and drain stripe from left to right. A dummy has its gate, source and
# drain tied to the tap strip above the row.
set gap 0.4
set buses {}
set taps {}
set half_cell 0

proc draw_row {row model y order entries} {
    global gap buses taps half_cell
    set total [expr {-$gap}]
    set wmax 0
    set wmin 1e9
    foreach entry $entries {
        lassign $entry name w l nf
        set total [expr {$total + 2 * [half_width $l $nf] + $gap}]
        set wmax [expr {max($wmax, $w)}]
        set wmin [expr {min($wmin, $w)}]
    }
    set tap [expr {$y - 0.15}]
    set cy [expr {$tap - 0.5 - $wmax / 2.0 - 0.37}]
    lappend taps [list $model $tap]
    set left [expr {-$total / 2.0}]
    set right [expr {$total / 2.0}]
    set half_cell [expr {max($half_cell, $right)}]

    set x $left
    set stripes [dict create]
    set gates [dict create]
    set count 0
    foreach entry $entries {
        lassign $entry name w l nf gate side
        set nets [lrange $entry 6 end]
        set half [half_width $l $nf]
        set cx [expr {$x + $half}]

        # A single gate's metal2 pad is below the minimum area, so both
        # pads are widened.
        if {$name eq "dummy" || $nf == 1} {
            foreach sign {1 -1} {
                set pad [expr {$cy + $sign * ($w / 2.0 + 0.22)}]
                rect m2 [expr {$cx - 0.26}] [expr {$pad - 0.145}] [expr {$cx + 0.26}] [expr {$pad + 0.145}]
            }
        }
        if {$name eq "dummy"} {
            place_unit ${row}_dummy[incr count] $model $w $l 1 $cx $cy
            rect m1 [expr {$cx - $half}] [expr {$cy + $w / 2.0 - 0.3}] [expr {$cx + $half}] $tap
        } else {
            place_unit $name $model $w $l $nf $cx $cy
            for {set k 0} {$k <= $nf} {incr k} {
                dict lappend stripes [lindex $nets $k] [expr {$cx + ($k - $nf / 2.0) * [pitch $l]}]
            }
            set pad [expr {$cy + ($side eq "top" ? 1 : -1) * ($w / 2.0 + 0.22)}]
            for {set k 0} {$k < $nf} {incr k} {
                dict lappend gates [list $gate $pad] [expr {$cx + ($k + 0.5 - $nf / 2.0) * [pitch $l]}]
            }
        }
        set x [expr {$x + 2 * $half + $gap}]
    }

    # source and drain buses
    set slot 0
    foreach net $order {
        set by [expr {$cy + ($slot - ([llength $order] - 1) / 2.0) * 0.6}]
        incr slot
        if {abs($by - $cy) > $wmin / 2.0 - 0.35} {
            error "row $row: the $net bus misses the stripes"
        }
        foreach sx [dict get $stripes $net] {
            cut via2 $sx $by
        }
        lappend buses [list $net $by $left $right]
    }

    # gate buses
    dict for {key xs} $gates {
        lassign $key net by
        foreach gx $xs {
            cut via2 $gx $by
        }
        lappend buses [list $net $by $left $right]
    }
    return [expr {$cy - $wmax / 2.0 - 0.72}]
}

# PMOS ROWS
set y 0.0
set y [draw_row fold sg13_lv_pmos $y {F1 VDDA F2} {
    {dummy 6 0.5 1}
    {XM13a 4 0.3 1 CMD bottom VDDA F1}
    {XM3a 6 0.5 2 VBP top VDDA F1 VDDA}
    {XM4a 6 0.5 2 VBP top VDDA F2 VDDA}
    {XM14a 4 0.3 1 CMD bottom VDDA F2}
    {XM14b 4 0.3 1 CMD bottom F2 VDDA}
    {XM4b 6 0.5 2 VBP top VDDA F2 VDDA}
    {XM3b 6 0.5 2 VBP top VDDA F1 VDDA}
    {XM13b 4 0.3 1 CMD bottom F1 VDDA}
    {dummy 6 0.5 1}
}]
set y [draw_row cascode sg13_lv_pmos $y {F1 O1 CMD VDDA O2 F2} {
    {dummy 8 0.3 1}
    {XM12a 8 0.3 1 CMD bottom VDDA CMD}
    {XM5a 6 0.3 2 VBPC top F1 O1 F1}
    {XM6a 6 0.3 2 VBPC top F2 O2 F2}
    {XM6b 6 0.3 2 VBPC top F2 O2 F2}
    {XM5b 6 0.3 2 VBPC top F1 O1 F1}
    {XM12b 8 0.3 1 CMD bottom CMD VDDA}
    {dummy 8 0.3 1}
}]
set y [draw_row output sg13_lv_pmos $y {OUTP VDDA OUTN} {
    {dummy 10 0.5 1}
    {XM17a 10 0.5 4 VBP top VDDA OUTP VDDA OUTP VDDA}
    {XM18a 10 0.5 4 VBP top VDDA OUTN VDDA OUTN VDDA}
    {XM18b 10 0.5 4 VBP top VDDA OUTN VDDA OUTN VDDA}
    {XM17b 10 0.5 4 VBP top VDDA OUTP VDDA OUTP VDDA}
    {dummy 10 0.5 1}
}]
set nwell_bottom [expr {$y - 0.65}]
lappend taps [list sg13_lv_pmos [expr {$y - 0.15}]]

# NMOS ROWS
# XM11 ends the pair row, the NMOS row nearest the PMOS rows, so CMD stays short.
set y [expr {$y - 2.2}]
set y [draw_row pair sg13_lv_nmos $y {F1 TAIL VSS CMD F2} {
    {dummy 5 0.5 1}
    {XM11a 3.5 0.5 1 CMC bottom VSS CMD}
    {XM1a 5 0.3 4 INP top TAIL F1 TAIL F1 TAIL}
    {XM2a 5 0.3 4 INN bottom TAIL F2 TAIL F2 TAIL}
    {XM2b 5 0.3 4 INN bottom TAIL F2 TAIL F2 TAIL}
    {XM1b 5 0.3 4 INP top TAIL F1 TAIL F1 TAIL}
    {XM11b 3.5 0.5 1 CMC bottom CMD VSS}
    {dummy 5 0.5 1}
}]
set y [draw_row drive sg13_lv_nmos $y {OUTP VSS OUTN} {
    {dummy 5 0.3 1}
    {XM15a 5 0.3 1 O1 top OUTP VSS}
    {XM16a 5 0.3 1 O2 bottom OUTN VSS}
    {XM16b 5 0.3 1 O2 bottom VSS OUTN}
    {XM15b 5 0.3 1 O1 top VSS OUTP}
    {dummy 5 0.3 1}
}]
set y [draw_row ncascode sg13_lv_nmos $y {B1 O1 O2 B2} {
    {dummy 5 0.3 1}
    {XM7a 5 0.3 2 VBNC top B1 O1 B1}
    {XM8a 5 0.3 2 VBNC top B2 O2 B2}
    {XM8b 5 0.3 2 VBNC top B2 O2 B2}
    {XM7b 5 0.3 2 VBNC top B1 O1 B1}
    {dummy 5 0.3 1}
}]
set y [draw_row sink sg13_lv_nmos $y {B1 TAIL VSS B2} {
    {dummy 4 0.5 1}
    {XM9a 4 0.5 1 VBN top B1 VSS}
    {XM10a 4 0.5 1 VBN top B2 VSS}
    {XM0a 4 0.5 2 VBN top VSS TAIL VSS}
    {XM0b 4 0.5 2 VBN top VSS TAIL VSS}
    {XM10b 4 0.5 1 VBN top VSS B2}
    {XM9b 4 0.5 1 VBN top VSS B1}
    {dummy 4 0.5 1}
}]
lappend taps [list sg13_lv_nmos [expr {$y - 0.15}]]
set y [expr {$y - 0.65}]

# COMPENSATION CAPACITORS
# The top plates (B1, B2) leave through TopMetal1 and a TopVia1 island
# above each plate, on the tracks of the B1 and B2 verticals.
set cap_def [magic::gencell_makecell sg13g2::cap_cmim w 11.5 l 11.5]
load $top_cell
set plate 6.35
set cap_x [expr {$plate + 0.5}]
set island [expr {$y - 1.2}]
set cap_y [expr {$island - 0.31 - 0.5 - $plate}]
foreach {name side} {XCC1 -1 XCC2 1} {
    set cx [expr {$side * $cap_x}]
    box values [snap [expr {$cx - $plate}]] [snap [expr {$cap_y - $plate}]] \
        [snap [expr {$cx - $plate}]] [snap [expr {$cap_y - $plate}]]
    getcell $cap_def
    identify $name
    select clear
}
set bottom_edge [expr {$cap_y - $plate}]

# VERTICALS
# Metal4 tracks, mirrored about the axis, each with a via3 on every
# metal3 bus of its own net that it crosses. Both tracks of a mirrored
# pair run the same length.
set tracks {
    VBP 0 TAIL 0
    F1 -0.6 F2 0.6
    O1 -1.2 O2 1.2
    OUTP -1.8 OUTN 1.8
    B1 -2.4 B2 2.4
    CMD -3.0 CMD 3.0
}
set partner [dict create F1 F2 F2 F1 O1 O2 O2 O1 OUTP OUTN OUTN OUTP B1 B2 B2 B1]
set spans [dict create]
set drawn {}
foreach {net tx} $tracks {
    set ys {}
    foreach bus $buses {
        lassign $bus name by x0 x1
        if {$name eq $net && $tx > $x0 && $tx < $x1} {
            lappend ys $by
            cut via3 $tx $by
        }
    }
    if {$net in {OUTP OUTN}} {
        lappend ys [expr {$cap_y + $plate - 0.3}]
        cut via4 $tx [expr {$cap_y + $plate - 0.3}]
    }
    if {$net in {B1 B2}} {
        lappend ys $island
        cut via4 $tx $island
        rect m5 [expr {$tx - 0.31}] [expr {$island - 0.31}] [expr {$tx + 0.31}] [expr {$island + 0.31}]
        rect via5 [expr {$tx - 0.31}] [expr {$island - 0.31}] [expr {$tx + 0.31}] [expr {$island + 0.31}]
        rect m6 [expr {$tx - 0.82}] [expr {$cap_y + 5.0}] [expr {$tx + 0.82}] [expr {$island + 0.75}]
    }
    dict lappend spans $net {*}$ys
    lappend drawn $net $tx
}
foreach {net tx} $drawn {
    set ys [dict get $spans $net]
    if {[dict exists $partner $net]} {
        lappend ys {*}[dict get $spans [dict get $partner $net]]
    }
    set ys [lsort -real $ys]
    rect m4 [expr {$tx - 0.15}] [expr {[lindex $ys 0] - 0.15}] [expr {$tx + 0.15}] [expr {[lindex $ys end] + 0.15}]
}

# SUPPLY RAILS
set half_cell [expr {max($half_cell, $cap_x + $plate) + 0.6}]
set rail [expr {$half_cell - 0.35}]
set rail_ys [dict create VDDA {} VSS {}]
foreach tap $taps {
    lassign $tap model ty
    set net [expr {$model eq "sg13_lv_pmos" ? "VDDA" : "VSS"}]
    tap_strip [expr {$net eq "VDDA" ? "n" : "p"}] $ty [expr {-$half_cell + 0.55}] [expr {$half_cell - 0.55}]
    rect m3 [expr {-$rail - 0.15}] [expr {$ty - 0.15}] [expr {$rail + 0.15}] [expr {$ty + 0.15}]
    dict lappend rail_ys $net $ty
}
rect nwell [expr {-$half_cell}] $nwell_bottom $half_cell 0.4

# BUSES
# Rails reach the metal4 verticals at both edges, ports reach the left
# edge, and OUTP and OUTN reach the right edge where the pair and the
# common-mode feedback sit.
set labelled {}
foreach bus $buses {
    lassign $bus net by x0 x1
    set x0 [expr {$x0 + 0.05}]
    set x1 [expr {$x1 - 0.05}]
    if {$net in {VDDA VSS}} {
        set x0 [expr {-$rail - 0.15}]
        set x1 [expr {$rail + 0.15}]
        dict lappend rail_ys $net $by
    } elseif {$net in {OUTP OUTN}} {
        if {$net ni $labelled && $by < $nwell_bottom} {
            set x1 $half_cell
            port_label $net m3 [expr {$x1 - 0.15}] $by
            lappend labelled $net
        }
    } elseif {$net in {INP INN CMC VBN VBNC VBP VBPC} && $net ni $labelled} {
        set x0 [expr {-$half_cell}]
        lappend labelled $net
        rect m3 $x0 [expr {$by - 0.15}] $x1 [expr {$by + 0.15}]
        port_label $net m3 [expr {$x0 + 0.15}] $by
        continue
    }
    rect m3 $x0 [expr {$by - 0.15}] $x1 [expr {$by + 0.15}]
}
dict for {net ys} $rail_ys {
    set ys [lsort -real $ys]
    foreach tx [list [expr {-$rail}] $rail] {
        foreach by $ys {
            cut via3 $tx $by
        }
        rect m4 [expr {$tx - 0.15}] [expr {[lindex $ys 0] - 0.15}] [expr {$tx + 0.15}] [expr {[lindex $ys end] + 0.15}]
    }
    port_label $net m4 [expr {-$rail}] [lindex $ys end]
}

# OUTPUT
cd $root/build/layout
set cells [list $top_cell $cap_def]
dict for {key value} $made {
    lappend cells [lindex $value 0]
}
writeall force {*}$cells
puts "size [snap [expr {2 * $half_cell}]] x [snap [expr {0.4 - $bottom_edge}]]"
quit -noprompt
