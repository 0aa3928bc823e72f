units microns
set root [pwd]
file mkdir $root/build/layout
set top_cell artpipe_negres
load $top_cell -force
box values 0 0 0 0

source $root/layout/shapes.tcl

# ROWS
# An entry is {name w l nf gate side nets}, with one net for every source
# and drain stripe from left to right. A dummy has its gate, source and
# drain tied to the tap strip above the row, which carries the row's tap
# net.
set gap 0.4
set bus_pitch 0.5
set bus_half 0.13
set buses {}
set taps {}
set half_cell 0

proc draw_row {row model tap_net y order entries} {
    global gap bus_pitch bus_half buses taps half_cell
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
    lappend taps [list [expr {$model eq "sg13_lv_pmos" ? "n" : "p"}] $tap_net $tap]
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
        set by [expr {$cy + ($slot - ([llength $order] - 1) / 2.0) * $bus_pitch}]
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

# PMOS TAIL
set y [draw_row tail_p sg13_lv_pmos VDDA 0.0 {VDDA TP} {
    {XM5 10 4 4 VPTP top VDDA TP VDDA TP VDDA}
}]
set wells [list [list 0.4 [expr {$y - 0.3}]]]

# PMOS HALF
# The cross-coupled PMOS pair sits in its own well, tied to TP. The gap
# to the supply well is the spacing of wells on different nets.
set y [expr {$y - 0.3 - 1.8 - 0.4}]
set well_top [expr {$y + 0.4}]
set y [draw_row pair_p sg13_lv_pmos TP $y {OUTN TP OUTP} {
    {dummy 12 0.5 1}
    {XM7a 12 0.5 2 OUTN top TP OUTP TP}
    {XM8a 12 0.5 2 OUTP bottom TP OUTN TP}
    {XM8b 12 0.5 2 OUTP bottom TP OUTN TP}
    {XM7b 12 0.5 2 OUTN top TP OUTP TP}
    {dummy 12 0.5 1}
}]
lappend wells [list $well_top [expr {$y - 0.3}]]

# NMOS HALF
# XM9 and XM10 are drawn as two fingers of half the width each, so that
# the pair can be placed ABBA.
set y [expr {$y - 0.3 - 1.2}]
set y [draw_row pair_n sg13_lv_nmos VSS $y {OUTP TN OUTN} {
    {dummy 1.75 1 1}
    {XM9a 1.75 1 1 OUTN bottom OUTP TN}
    {XM10a 1.75 1 1 OUTP top OUTN TN}
    {XM10b 1.75 1 1 OUTP top TN OUTN}
    {XM9b 1.75 1 1 OUTN bottom TN OUTP}
    {dummy 1.75 1 1}
}]

# NMOS TAIL
set y [draw_row tail_n sg13_lv_nmos VSS $y {TN VSS} {
    {XM6 10 2 4 VPTN top VSS TN VSS TN VSS}
}]
lappend taps [list p VSS [expr {$y - 0.15}]]
set bottom_edge [expr {$y - 0.4}]

# VERTICALS
# OUTP and OUTN run the same length.
set tracks {
    TP 0 TN 0
    OUTP -0.6 OUTN 0.6
}
set partner [dict create OUTP OUTN OUTN OUTP]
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
    foreach tap $taps {
        lassign $tap kind name ty
        if {$name eq $net} {
            lappend ys $ty
            cut via3 $tx $ty
        }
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
set half_cell [expr {$half_cell + 0.6}]
set rail [expr {$half_cell - 0.35}]
set rail_ys [dict create VDDA {} VSS {}]
foreach tap $taps {
    lassign $tap kind net ty
    tap_strip $kind $ty [expr {-$half_cell + 0.55}] [expr {$half_cell - 0.55}]
    if {$net in {VDDA VSS}} {
        rect m3 [expr {-$rail - 0.15}] [expr {$ty - 0.15}] [expr {$rail + 0.15}] [expr {$ty + 0.15}]
        dict lappend rail_ys $net $ty
    }
}
foreach well $wells {
    lassign $well top bottom
    rect nwell [expr {-$half_cell}] $bottom $half_cell $top
}

# BUSES
# Rails reach the metal4 verticals at both edges. Ports reach the left
# edge, which faces the op-amp.
set labelled {}
foreach bus $buses {
    lassign $bus net by x0 x1
    set x0 [expr {$x0 + 0.05}]
    set x1 [expr {$x1 - 0.05}]
    if {$net in {VDDA VSS}} {
        set x0 [expr {-$rail - 0.15}]
        set x1 [expr {$rail + 0.15}]
        dict lappend rail_ys $net $by
    } elseif {$net in {OUTP OUTN VPTN VPTP} && $net ni $labelled} {
        set x0 [expr {-$half_cell}]
        lappend labelled $net
        rect m3 $x0 [expr {$by - $bus_half}] $x1 [expr {$by + $bus_half}]
        port_label $net m3 [expr {$x0 + 0.15}] $by
        continue
    }
    rect m3 $x0 [expr {$by - $bus_half}] $x1 [expr {$by + $bus_half}]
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
set cells [list $top_cell]
dict for {key value} $made {
    lappend cells [lindex $value 0]
}
writeall force {*}$cells
puts "size [snap [expr {2 * $half_cell}]] x [snap [expr {0.4 - $bottom_edge}]]"
quit -noprompt
