# SHAPES
proc snap {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x0 y0 x1 y1} {
    box values [snap $x0] [snap $y0] [snap $x1] [snap $y1]
    paint $layer
}

proc cut {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc port_label {name layer x y} {
    box values [snap $x] [snap $y] [snap $x] [snap $y]
    label $name c $layer
    select area label
    port make
    select clear
}

# DEVICE UNITS
set made [dict create]

proc unit_def {model w l nf} {
    global made top_cell
    set key "$model $w $l $nf"
    if {![dict exists $made $key]} {
        # Stripe vias stop 0.1 um short at each end, because at full
        # coverage their metal2 comes within 0.15 um of the gate strap.
        set cover [expr {int(100.0 * (1.0 - 0.2 / ($w - 0.15)))}]
        set def [magic::gencell_makecell sg13g2::$model w $w l $l nf $nf guard 0 \
            conn_gates [expr {$nf > 1}] viasrc $cover viadrn $cover]
        load $top_cell
        box values 0 0 0 0
        set probe [getcell $def]
        select cell $probe
        set size [box values]
        delete
        select clear
        dict set made $key [list $def [lindex $size 2] [lindex $size 3]]
    }
    return [dict get $made $key]
}

proc place_unit {name model w l nf cx cy} {
    lassign [unit_def $model $w $l $nf] def width height
    set x0 [snap [expr {$cx - $width / 2.0}]]
    set y0 [snap [expr {$cy - $height / 2.0}]]
    box values $x0 $y0 $x0 $y0
    getcell $def
    identify $name
    select clear
}

proc pitch {l} {
    return [expr {$l + 0.38}]
}

proc half_width {l nf} {
    return [expr {$nf * [pitch $l] / 2.0 + 0.15}]
}

proc tap_strip {kind y x0 x1} {
    set diff [expr {$kind eq "n" ? "nsd" : "psd"}]
    set contact [expr {$kind eq "n" ? "nsc" : "psc"}]
    rect $diff $x0 [expr {$y - 0.15}] $x1 [expr {$y + 0.15}]
    rect $contact [expr {$x0 + 0.07}] [expr {$y - 0.08}] [expr {$x1 - 0.07}] [expr {$y + 0.08}]
    rect m1 [expr {$x0 + 0.02}] [expr {$y - 0.13}] [expr {$x1 - 0.02}] [expr {$y + 0.13}]
    for {set x [expr {$x0 + 0.6}]} {$x < $x1 - 0.5} {set x [expr {$x + 1.6}]} {
        cut via1 $x $y
        rect m2 [expr {$x - 0.25}] [expr {$y - 0.15}] [expr {$x + 0.25}] [expr {$y + 0.15}]
        cut via2 $x $y
    }
    rect m3 $x0 [expr {$y - 0.15}] $x1 [expr {$y + 0.15}]
}
