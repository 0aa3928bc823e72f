units microns
set root [pwd]
file mkdir $root/build/layout
set top_cell artpipe_cmfb
load $top_cell -force
box values 0 0 0 0

source $root/layout/shapes.tcl

# SWITCH ROWS
# Every NMOS switch sits under its PMOS partner, so each transmission
# gate has two metal4 verticals, one for each stripe, that climb from the
# NMOS row through the channel to the PMOS row. An entry is
# {nmos pmos ngate pgate left right}. Dummies are tied to the tap strips.
set gap 0.7
set l 0.13
set unit_half [half_width $l 1]
set switches {
    {M9 M10 p2 p2b OUTP AP}
    {M1 M2 p1 p1b AP VCM}
    {M5 M6 p1 p1b CMREF BP}
    {M13 M14 p2 p2b BP CMC}
    {M15 M16 p2 p2b CMC BN}
    {M7 M8 p1 p1b BN CMREF}
    {M3 M4 p1 p1b VCM AN}
    {M11 M12 p2 p2b AN OUTN}
}
set count [expr {[llength $switches] + 2}]
set row_half [expr {($count * 2 * $unit_half + ($count - 1) * $gap) / 2.0}]
set half_cell [expr {$row_half + 0.6}]
proc unit_x {index} {
    global row_half unit_half gap
    return [expr {-$row_half + $unit_half + $index * (2 * $unit_half + $gap)}]
}

set well_tap -0.15
set pw 2.0
set py [expr {$well_tap - 0.5 - $pw / 2.0 - 0.37}]
set nwell_bottom [expr {$py - $pw / 2.0 - 1.0}]
set channel {VCM OUTP BP AP CMC AN BN OUTN CMREF}
set track0 [expr {$nwell_bottom - 0.4}]
set tracks [dict create]
set index 0
foreach net $channel {
    dict set tracks $net [expr {$track0 - 0.6 * $index}]
    incr index
}
set nw 1.0
set ny [expr {$track0 - 0.6 * ([llength $channel] - 1) - 0.15 - 0.5 - $nw / 2.0 - 0.37}]
set substrate_tap [expr {$ny - $nw / 2.0 - 0.37 - 0.5}]

proc single_pads {cx cy w} {
    foreach sign {1 -1} {
        set pad [expr {$cy + $sign * ($w / 2.0 + 0.22)}]
        rect m2 [expr {$cx - 0.26}] [expr {$pad - 0.145}] [expr {$cx + 0.26}] [expr {$pad + 0.145}]
    }
}

# dummies
# A 1 um stripe leaves too little metal2, so every NMOS stripe gets a pad.
foreach index [list 0 [expr {$count - 1}]] {
    set cx [unit_x $index]
    place_unit pdummy$index sg13_lv_pmos $pw $l 1 $cx $py
    place_unit ndummy$index sg13_lv_nmos $nw $l 1 $cx $ny
    single_pads $cx $py $pw
    single_pads $cx $ny $nw
    rect m1 [expr {$cx - $unit_half}] [expr {$py + $pw / 2.0 - 0.3}] [expr {$cx + $unit_half}] $well_tap
    rect m1 [expr {$cx - $unit_half}] $substrate_tap [expr {$cx + $unit_half}] [expr {$ny - $nw / 2.0 + 0.3}]
    foreach sx [list [expr {$cx - [pitch $l] / 2.0}] [expr {$cx + [pitch $l] / 2.0}]] {
        rect m2 [expr {$sx - 0.13}] [expr {$ny - 0.3}] [expr {$sx + 0.13}] [expr {$ny + 0.3}]
    }
}

# transmission gates
set gates [dict create]
set index 1
foreach gate $switches {
    lassign $gate nname pname ngate pgate left right
    set cx [unit_x $index]
    incr index
    place_unit X$nname sg13_lv_nmos $nw $l 1 $cx $ny
    place_unit X$pname sg13_lv_pmos $pw $l 1 $cx $py
    single_pads $cx $py $pw
    single_pads $cx $ny $nw
    dict lappend gates [list $ngate [expr {$ny + ($ngate eq "p1" ? 1 : -1) * ($nw / 2.0 + 0.22)}]] $cx
    dict lappend gates [list $pgate [expr {$py + ($pgate eq "p1b" ? 1 : -1) * ($pw / 2.0 + 0.22)}]] $cx
    foreach net [list $left $right] sx [list [expr {$cx - [pitch $l] / 2.0}] [expr {$cx + [pitch $l] / 2.0}]] {
        foreach y [list $ny $py] {
            rect m2 [expr {$sx - 0.13}] [expr {$y - 0.3}] [expr {$sx + 0.13}] [expr {$y + 0.3}]
            rect m3 [expr {$sx - 0.13}] [expr {$y - 0.3}] [expr {$sx + 0.13}] [expr {$y + 0.3}]
            cut via2 $sx $y
            cut via3 $sx $y
        }
        rect m4 [expr {$sx - 0.1}] [expr {$ny - 0.15}] [expr {$sx + 0.1}] [expr {$py + 0.15}]
        cut via3 $sx [dict get $tracks $net]
    }
}

# gate buses
set labelled {}
dict for {key xs} $gates {
    lassign $key net by
    foreach gx $xs {
        cut via2 $gx $by
    }
    set x0 [expr {-$row_half + 0.05}]
    if {$net ni $labelled} {
        set x0 [expr {-$half_cell}]
        port_label $net m3 [expr {$x0 + 0.15}] $by
        lappend labelled $net
    }
    rect m3 $x0 [expr {$by - 0.15}] [expr {$row_half - 0.05}] [expr {$by + 0.15}]
}

# CAPACITORS
# The sense pair shares one TopMetal1 bridge for CMC on the axis. Each
# refresh capacitor takes its top plate out through an island beside it.
set island_cmc [expr {$substrate_tap - 0.95}]
set sense_plate [expr {4.5 / 2.0 + 0.6}]
set sense_y [expr {$island_cmc - 0.81 - $sense_plate}]
set refresh_plate [expr {3.2 / 2.0 + 0.6}]
set refresh_top [expr {$sense_y - $sense_plate - 2.6}]
set refresh_y [expr {$refresh_top - $refresh_plate}]
set island_refresh [expr {$refresh_top + 0.85}]
set bottom_edge [expr {$refresh_y - $refresh_plate}]

proc place_cap {name w cx cy} {
    global top_cell
    set def [magic::gencell_makecell sg13g2::cap_cmim w $w l $w]
    load $top_cell
    set half [expr {$w / 2.0 + 0.6}]
    box values [snap [expr {$cx - $half}]] [snap [expr {$cy - $half}]] \
        [snap [expr {$cx - $half}]] [snap [expr {$cy - $half}]]
    getcell $def
    identify $name
    select clear
    return $def
}

proc island {x y} {
    rect m5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    cut via4 $x $y
}

# Every vertical crosses the whole channel, so that mirrored nets see the
# same crossings whatever their track.
proc vertical {net x y} {
    global tracks track0
    cut via3 $x [dict get $tracks $net]
    rect m4 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$track0 + 0.15}]
}

set gap_x [expr {2 * $unit_half + $gap}]
set cap_defs {}
foreach {side bottom refresh_bottom refresh_top_net} {-1 OUTP AP BP 1 OUTN AN BN} {
    set sense_x [expr {$side * ($sense_plate + 0.3)}]
    set refresh_x [expr {$side * ($refresh_plate + 0.3)}]
    set suffix [expr {$side < 0 ? 1 : 2}]
    lappend cap_defs [place_cap XC$suffix 4.5 $sense_x $sense_y]
    lappend cap_defs [place_cap XC[expr {$suffix + 2}] 3.2 $refresh_x $refresh_y]

    # sense bottom plate
    set x [expr {$side * $gap_x}]
    set y [expr {$sense_y + $sense_plate - 0.3}]
    cut via4 $x $y
    vertical $bottom $x $y

    # refresh bottom plate
    set x [expr {$side * 2 * $gap_x}]
    set y [expr {$refresh_y + $refresh_plate - 0.3}]
    cut via4 $x $y
    vertical $refresh_bottom $x $y

    # refresh top plate
    set x [expr {$side * 3 * $gap_x}]
    island $x $island_refresh
    set inner [expr {$refresh_x - $side * 0.5}]
    rect m6 [expr {min($x - 0.82, $inner)}] [expr {$refresh_y + 0.5}] \
        [expr {max($x + 0.82, $inner)}] [expr {$island_refresh + 0.75}]
    vertical $refresh_top_net $x $island_refresh
}
island 0 $island_cmc
rect m6 -2.0 [expr {$sense_y + 0.5}] 2.0 [expr {$island_cmc + 0.75}]
vertical CMC 0 $island_cmc

# CHANNEL
dict for {net ty} $tracks {
    set x0 [expr {-$row_half + 0.05}]
    if {$net in {OUTP OUTN CMC VCM CMREF}} {
        set x0 [expr {-$half_cell}]
        port_label $net m3 [expr {$x0 + 0.15}] $ty
    }
    rect m3 $x0 [expr {$ty - 0.15}] [expr {$row_half - 0.05}] [expr {$ty + 0.15}]
}

# SUPPLIES
tap_strip n $well_tap [expr {-$half_cell + 0.55}] [expr {$half_cell - 0.55}]
tap_strip p $substrate_tap [expr {-$half_cell + 0.55}] [expr {$half_cell - 0.55}]
rect nwell [expr {-$half_cell}] $nwell_bottom $half_cell 0.4
port_label VDDA m3 [expr {-$half_cell + 0.7}] $well_tap
port_label VSS m3 [expr {-$half_cell + 0.7}] $substrate_tap

# OUTPUT
cd $root/build/layout
set cells [list $top_cell]
dict for {key value} $made {
    lappend cells [lindex $value 0]
}
writeall force {*}[lsort -unique [concat $cells $cap_defs]]
puts "size [snap [expr {2 * $half_cell}]] x [snap [expr {0.4 - $bottom_edge}]]"
quit -noprompt
