set cell artpipe_sampler
set root [pwd]
file mkdir $root/build/layout
cd $root/build/layout

# Read the library before any .mag is loaded. The read rescales the internal
# grid, and driver cells loaded earlier were written back with 0.12 um gates.
gds readonly true
gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds
foreach name [cellname list allcells] {
    if {[string match sg13g2_* $name] && $name ne "sg13g2_dlygate4sd3_1"} {
        cellname delete $name
    }
}
load artpipe_bootsw -silent
load $cell -silent
drc off

# FLOORPLAN
# The input drivers sit mirrored about x = 0 with their ports facing outward,
# and the extra pass pairs continue each driver's device row. The top-plate
# driver forms a second row above the capacitors, its pass pair and the
# TOPN copy mirrored about the same axis.
set pitch 0.51
set driver_x 35.52              ;# artpipe_bootsw spans x -0.5 to 34.92
set top_y 40.5
set top_x 5.67
set edge 53.6
set top_edge -19.5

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

# TRACKS
# name layer y half-width; each track is drawn over the span of its reaches
set tracks {}
set spans {}
proc track {name layer y {half 0.2}} {
    global tracks
    dict set tracks $name [list $layer $y $half]
}
proc reach {name xpos} {
    global spans
    if {[dict exists $spans $name]} {
        lassign [dict get $spans $name] lo hi
        dict set spans $name [list [expr {min($lo, $xpos)}] [expr {max($hi, $xpos)}]]
    } else {
        dict set spans $name [list $xpos $xpos]
    }
}
proc track_y {name} {
    global tracks
    return [lindex [dict get $tracks $name] 1]
}

# Driver rails, relative to the row
set rail_vss {-1.3 -0.4}
set rail_vdd {10.8 11.7}

foreach {side sign} {P -1 N 1} {
    set in [expr {$side eq "P" ? "INP" : "INN"}]
    track $in           metal4 -1.6 0.25
    track BS${side}A    metal4 -0.8 0.25
    track BS${side}B    metal4 -2.4 0.25
    track BF$side       metal4 -3.2 0.25
    track GATE$side     metal3 7.4
    track p1b$side      metal3 9.5
}
track p1     metal3 8.8
track p1bd   metal3 10.2
track TOPN_L metal4 [expr {$top_y - 0.8}] 0.25
track TOPP_R metal4 [expr {$top_y - 0.8}] 0.25
track VCMI   metal4 [expr {$top_y - 1.6}] 0.25
track TOPP_X metal4 [expr {$top_y - 2.4}] 0.25
track TOPN_X metal4 [expr {$top_y - 3.2}] 0.25
track GATET  metal3 [expr {$top_y + 7.4}]
track p1e    metal3 [expr {$top_y + 8.8}]
track p1eb   metal3 [expr {$top_y + 9.5}]
track p1ebd  metal3 [expr {$top_y + 10.2}]

# DEVICE WITH STUBS
# Same stub scheme as in artpipe_bootsw: drains and sources on metal3 down
# to metal4 tracks, gates on metal2 up to metal3 tracks.
set device {}
proc device {name type w nf xl base gate nets} {
    global pitch device
    set width [expr {$pitch * ($nf + 2)}]
    set wf [expr {double($w) / $nf}]
    box values $xl $base $xl $base
    magic::gencell sg13g2::sg13_lv_$type $name w $wf l 0.13 nf $nf guard 1 conn_gates 1
    set cx [expr {$xl + $width / 2.0}]
    set cy [expr {$base + $wf / 2.0 + 0.59}]
    dict set device $name [list $type $xl [expr {$xl + $width}] $base]

    set i 0
    foreach net $nets {
        set sx [expr {$cx + ($i - $nf / 2.0) * $pitch}]
        incr i
        set ty [track_y $net]
        cut via2 $sx $cy
        rect metal3 [expr {$sx - 0.1}] [expr {$ty - 0.15}] [expr {$sx + 0.1}] [expr {$cy + 0.15}]
        cut via3 $sx $ty
        reach $net $sx
    }

    set gy [expr {$cy + $wf / 2.0 + 0.22}]
    set bar [expr {$nf == 1 ? 0.255 : $nf * $pitch / 2.0}]
    rect metal2 [expr {$cx - $bar}] [expr {$gy - 0.1}] [expr {$cx + $bar}] [expr {$gy + 0.145}]
    rect metal2 [expr {$cx - $bar}] $base [expr {$cx + $bar}] [expr {$base + 0.47}]
    set ty [track_y $gate]
    rect metal2 [expr {$cx - 0.1}] $gy [expr {$cx + 0.1}] [expr {$ty + 0.15}]
    cut via2 $cx $ty
    reach $gate $cx
}

# DRIVERS
box values 0 0 0 0
getcell artpipe_bootsw child 0 0 parent [expr {-$driver_x}] 0
identify XINP
getcell artpipe_bootsw h child 0 0 parent $driver_x 0
identify XINN
getcell artpipe_bootsw child 0 0 parent $top_x $top_y
identify XTOP

# INPUT PASS PAIRS
# Listed for the P side as fixed-box left edge and strip nets; the N side
# is the mirror image.
set extras {
    XM%sB  pmos 4  1 -37.65 p1b  {BS%sB %IN}
    XM%sF  pmos 8  2 -40.29 p1b  {BF%s %IN BF%s}
    XMN%sB nmos 8  2 -43.53 GATE {BS%sB %IN BS%sB}
    XMN%sF nmos 16 4 -47.19 GATE {BF%s %IN BF%s %IN BF%s}
}
foreach {side sign} {P -1 N 1} {
    set in [expr {$side eq "P" ? "INP" : "INN"}]
    foreach {pattern type w nf xl gate nets} $extras {
        if {$type eq "pmos"} {
            set name [string map [list %s $side] [string map {XM XMP} $pattern]]
        } else {
            set name [string map [list %s $side] $pattern]
        }
        set nets [string map [list %s $side %IN $in] $nets]
        set width [expr {$pitch * ($nf + 2)}]
        if {$side eq "N"} {
            set xl [expr {-($xl + $width)}]
            set nets [lreverse $nets]
        }
        set gate [expr {$gate eq "GATE" ? "GATE$side" : "p1b$side"}]
        device $name $type $w $nf $xl 0 $gate $nets
    }
}

# TOP PLATE PAIRS
device XMPSH2 pmos 4 1  3.54  $top_y p1eb  {TOPP_R TOPN_X}
device XMNSH2 nmos 8 2  0.30  $top_y GATET {TOPP_R TOPN_X TOPP_R}
device XMNSH1 nmos 8 2 -2.34  $top_y GATET {TOPN_L TOPP_X TOPN_L}
device XMPSH1 pmos 4 1 -5.07  $top_y p1eb  {TOPN_L TOPP_X}
device XMPTN  pmos 4 1 -7.20  $top_y p1eb  {VCMI TOPN_L}
device XMNTN  nmos 8 2 -12.57 $top_y GATET {TOPN_L VCMI TOPN_L}

# Crossovers to the inner strips of the shorting pairs
foreach {from to xpos} {TOPP_R TOPP_X 0.4 TOPN_L TOPN_X -0.4} {
    set y1 [track_y $from]
    set y2 [track_y $to]
    rect metal3 [expr {$xpos - 0.1}] [expr {$y2 - 0.15}] [expr {$xpos + 0.1}] [expr {$y1 + 0.15}]
    cut via3 $xpos $y1
    cut via3 $xpos $y2
    reach $from $xpos
    reach $to $xpos
}

# DELAY CELLS
# Each sits with its VDD rail on the row's VDDA rail, between the clock
# tracks it joins.
proc delay {name xo base input output} {
    box values 0 0 0 0
    getcell sg13g2_dlygate4sd3_1 child 0 0 parent $xo [expr {$base + 7.3}]
    identify $name
    set ya [expr {$base + 7.3 + 1.75}]
    set yx [expr {$base + 7.3 + 0.95}]
    set ta [track_y $input]
    set tx [track_y $output]

    cut via1 [expr {$xo + 0.6}] $ya
    rect metal2 [expr {$xo + 0.45}] [expr {$ya - 0.15}] [expr {$xo + 0.75}] [expr {$ta + 0.15}]
    cut via2 [expr {$xo + 0.6}] $ta
    reach $input [expr {$xo + 0.6}]

    cut via1 [expr {$xo + 3.81}] $yx
    rect metal2 [expr {$xo + 3.71}] [expr {$yx - 0.15}] [expr {$xo + 3.91}] [expr {$tx + 0.15}]
    cut via2 [expr {$xo + 3.81}] $tx
    reach $output [expr {$xo + 3.81}]

    # VSS rail down to the row rail
    rect metal1 [expr {$xo + 1.6}] [expr {$base - 0.4}] [expr {$xo + 2.0}] [expr {$base + 7.3}]
}
delay XDLY1 -52.8 0 p1bP p1bd
delay XDLY1E -18.2 $top_y p1eb p1ebd

# DRIVER PORT REACHES
foreach {side sign} {P -1 N 1} {
    set in [expr {$side eq "P" ? "INP" : "INN"}]
    set port [expr {$sign * ($driver_x + 0.5 - 0.4)}]
    foreach net [list $in BS${side}A GATE$side p1b$side] {
        reach $net $port
    }
    foreach net [list $in BS${side}A BS${side}B BF$side] {
        reach $net [expr {$sign * $edge}]
    }
}
reach p1 [expr {-$edge}]
reach p1 [expr {-($driver_x + 0.1)}]
reach p1bd [expr {-($driver_x + 0.1)}]
reach p1bP [expr {-$edge}]

set top_port [expr {$top_x - 0.1}]
foreach net {TOPP_R VCMI GATET p1e p1eb p1ebd} { reach $net $top_port }
foreach net {VCMI p1e p1eb} { reach $net [expr {$top_edge + 0.2}] }

# CLOCK BUS
# p1, p1b and p1bd cross both drivers on metal5 at their port heights.
foreach {net y} {p1 8.8 p1b 9.5 p1bd 10.2} {
    rect metal5 [expr {-$driver_x - 0.5}] [expr {$y - 0.2}] [expr {$driver_x + 0.5}] [expr {$y + 0.2}]
    foreach sign {-1 1} {
        set xpos [expr {$sign * ($driver_x + 0.3)}]
        cut via3 $xpos $y
        cut metal4 $xpos $y 0.2
        cut via4 $xpos $y
    }
}

# DRAW TRACKS
dict for {name span} $spans {
    lassign [dict get $tracks $name] layer y half
    lassign $span lo hi
    rect $layer [expr {$lo - 0.2}] [expr {$y - $half}] [expr {$hi + 0.2}] [expr {$y + $half}]
}

# PINS
foreach {side sign} {P -1 N 1} {
    set in [expr {$side eq "P" ? "INP" : "INN"}]
    foreach {net label} [list $in $in BS${side}A BS${side}A BS${side}B BS${side}B BF$side BF$side] {
        lassign [dict get $tracks $net] layer y half
        set outer [expr {$sign * ($edge + 0.2)}]
        set inner [expr {$sign * ($edge - 0.2)}]
        pin $label $layer [expr {min($outer, $inner)}] [expr {$y - $half}] [expr {max($outer, $inner)}] [expr {$y + $half}]
    }
}
foreach {net label} {p1 p1 p1bP p1b} {
    lassign [dict get $tracks $net] layer y half
    pin $label $layer [expr {-$edge - 0.2}] [expr {$y - $half}] [expr {-$edge + 0.2}] [expr {$y + $half}]
}
foreach {net label} {VCMI VCMI p1e p1e p1eb p1eb} {
    lassign [dict get $tracks $net] layer y half
    pin $label $layer $top_edge [expr {$y - $half}] [expr {$top_edge + 0.4}] [expr {$y + $half}]
}
set y [track_y TOPP_R]
pin TOPP metal4 2.5 [expr {$y - 0.25}] 2.9 [expr {$y + 0.25}]
pin TOPN metal4 -2.9 [expr {$y - 0.25}] -2.5 [expr {$y + 0.25}]

# RAILS
foreach {base lo hi} [list 0 [expr {-$edge - 0.2}] [expr {$edge + 0.2}] $top_y $top_edge $top_x] {
    rect metal1 $lo [expr {$base + [lindex $rail_vss 0]}] $hi [expr {$base + [lindex $rail_vss 1]}]
    rect metal1 $lo [expr {$base + [lindex $rail_vdd 0]}] $hi [expr {$base + [lindex $rail_vdd 1]}]
}
pin VSS metal1 [expr {-$edge - 0.2}] [lindex $rail_vss 0] [expr {-$edge + 0.2}] [lindex $rail_vss 1]
pin VDDA metal1 [expr {-$edge - 0.2}] [lindex $rail_vdd 0] [expr {-$edge + 0.2}] [lindex $rail_vdd 1]

# Rings: NMOS corners to VSS, PMOS bottom edges joined to the driver XMP rings
dict for {name data} $device {
    lassign $data type lo hi base
    if {$type eq "nmos"} {
        rect metal1 [expr {$lo - 0.22}] [expr {$base + [lindex $rail_vss 1]}] [expr {$lo + 0.08}] [expr {$base + 0.08}]
    }
}
rect metal1 -40.37 -0.08 [expr {-$driver_x + 0.08}] 0.08
rect metal1 [expr {$driver_x - 0.08}] -0.08 40.37 0.08
rect metal1 -7.28 [expr {$top_y - 0.08}] -3.46 [expr {$top_y + 0.08}]
rect metal1 3.46 [expr {$top_y - 0.08}] [expr {$top_x + 0.08}] [expr {$top_y + 0.08}]
rect metal1 -5.82 [expr {$top_y + 4.88}] -5.52 [expr {$top_y + [lindex $rail_vdd 0]}]

# Rows joined: VSS at the axis, VDDA at the left end of the top row
set vss_mid [expr {([lindex $rail_vss 0] + [lindex $rail_vss 1]) / 2.0}]
set vdd_mid [expr {([lindex $rail_vdd 0] + [lindex $rail_vdd 1]) / 2.0}]
rect metal2 -0.15 [expr {$vss_mid - 0.15}] 0.15 [expr {$top_y + $vss_mid + 0.15}]
cut via1 0 $vss_mid
cut via1 0 [expr {$top_y + $vss_mid}]
set xpos [expr {$top_edge + 0.2}]
rect metal2 [expr {$xpos - 0.15}] [expr {$vdd_mid - 0.15}] [expr {$xpos + 0.15}] [expr {$top_y + $vdd_mid + 0.15}]
cut via1 $xpos $vdd_mid
cut via1 $xpos [expr {$top_y + $vdd_mid}]

# SAVE
# Only cells not yet on disk are written, so the driver and its devices stay
# as the driver's own script left them.
foreach name [cellname list children $cell] {
    if {![file exists $name.mag]} {
        load $name
        save $name
    }
}
load $cell
save $cell
quit -noprompt
