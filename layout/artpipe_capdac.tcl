set root [pwd]
set out $root/build/layout
file mkdir $out
addpath $out

gds readonly true
gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds

set top artpipe_capdac
file delete -force $out/$top.mag
load $top -force
snap internal

# HELPERS
proc grid {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }

proc r {layer x1 y1 x2 y2} {
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

# centred rectangle
proc c {layer x y w h} {
    set x [grid $x]
    set y [grid $y]
    r $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

proc place {def name x y {orient ""}} {
    box 0 0 0 0
    if {$orient eq ""} {
        getcell $def child 0 0 parent [grid $x]um [grid $y]um
    } else {
        getcell $def $orient child 0 0 parent [grid $x]um [grid $y]um
    }
    identify $name
}

proc device {gen params} {
    global top
    set before [cellname list children $top]
    box 0 0 0 0
    eval magic::gencell $gen scratch_device $params
    set def ""
    foreach child [cellname list children $top] {
        if {[lsearch $before $child] < 0} { set def $child }
    }
    select cell scratch_device
    delete
    return $def
}

proc pin {name layer x y} {
    box [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    label $name c $layer
    port make
}

# DEVICES
set unit [device sg13g2::cap_cmim {w 7.02 l 7.02}]
set pswitch [device sg13g2::sg13_lv_pmos {w 5 l 0.13 nf 4 guard 1 conn_gates 1}]
set nswitch [device sg13g2::sg13_lv_nmos {w 2.5 l 0.13 nf 2 guard 1 conn_gates 1}]

# CAPACITOR ARRAY
# Six columns by four rows at a 12 um pitch. The outer ring holds dummies.
# Core rows read FP1 SPA SNA FN1 over FN2 SNB SPB FP2, so each Cs pair and
# each Cf pair is centred on the array and the N side mirrors the P side.
set pitch 12.0
set tab 2.0
proc ux {i} { global pitch; return [expr {($i - 2.5) * $pitch}] }
proc uy {j} { global pitch; return [expr {($j - 1.5) * $pitch}] }

set core {
    1 2 CFP1 TOPP BFP  -1
    2 2 CSPA TOPP BSPA -1
    3 2 CSNA TOPN BSNA  1
    4 2 CFN1 TOPN BFN   1
    1 1 CFN2 TOPN BFN   1
    2 1 CSNB TOPN BSNB  1
    3 1 CSPB TOPP BSPB -1
    4 1 CFP2 TOPP BFP  -1
}

for {set i 0} {$i < 6} {incr i} {
    for {set j 0} {$j < 4} {incr j} {
        if {$i == 0 || $i == 5 || $j == 0 || $j == 3} {
            place $unit DUMMY_${i}_$j [ux $i] [uy $j]
        }
    }
}

# bottom plate tabs, all the same, each with a metal4 line to the switches
foreach {i j name plate bottom side} $core {
    place $unit X$name [ux $i] [uy $j]
    set x [expr {[ux $i] + $side * $tab}]
    set y [uy $j]
    r metal5 [expr {$x - 0.5}] [expr {$y - 5.3}] [expr {$x + 0.5}] [expr {$y - 4.0}]
    c via4 $x [expr {$y - 4.89}] 0.62 0.62
    c metal4 $x [expr {$y - 4.89}] 0.8 0.8
    set tabx($name) $x
    set taby($name) [expr {$y - 4.89}]
}

# DUMMY RING
# Plates of neighbouring dummies are joined on Metal5 and TopMetal1 and
# shorted by TopVia1 in every joint, so LVS drops the dummies.
proc dummy_joint {x1 y1 x2 y2} {
    if {$y1 == $y2} {
        r metal5 [expr {$x1 + 4.0}] [expr {$y1 - 1.5}] [expr {$x2 - 4.0}] [expr {$y1 + 1.5}]
        r metal6 [expr {$x1 + 3.2}] [expr {$y1 - 1.5}] [expr {$x2 - 3.2}] [expr {$y1 + 1.5}]
    } else {
        r metal5 [expr {$x1 - 1.5}] [expr {$y1 + 4.0}] [expr {$x1 + 1.5}] [expr {$y2 - 4.0}]
        r metal6 [expr {$x1 - 1.5}] [expr {$y1 + 3.2}] [expr {$x1 + 1.5}] [expr {$y2 - 3.2}]
    }
    c via5 [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}] 1.46 1.46
}
for {set i 0} {$i < 5} {incr i} {
    dummy_joint [ux $i] [uy 0] [ux [expr {$i + 1}]] [uy 0]
    dummy_joint [ux $i] [uy 3] [ux [expr {$i + 1}]] [uy 3]
}
for {set j 0} {$j < 3} {incr j} {
    dummy_joint [ux 0] [uy $j] [ux 0] [uy [expr {$j + 1}]]
    dummy_joint [ux 5] [uy $j] [ux 5] [uy [expr {$j + 1}]]
}

# TOP PLATES
# Pairs in a row are joined on TopMetal1.
foreach {i j} {1 2  3 2  1 1  3 1} {
    r metal6 [expr {[ux $i] + 3.2}] [expr {[uy $j] - 1.5}] [expr {[ux [expr {$i + 1}]] - 3.2}] [expr {[uy $j] + 1.5}]
}

# The diagonal pairs cross at the centre: TOPN on TopMetal1 along the row
# gap, TOPP over it on TopMetal2 along the column gap.
r metal6 -4.33 -0.82 4.33 0.82
r metal6 2.69 -0.82 4.33 3.0
r metal6 -4.33 -3.0 -2.69 0.82
r metal6 -3.0 2.55 0.95 4.6
r metal6 -0.95 -4.6 3.0 -2.55
c via6 0 3.5 1.9 1.9
c via6 0 -3.5 1.9 1.9
r metal7 -1.0 -4.5 1.0 4.5

# The Cf units get the same stub as the centre units, so that the plate
# fringe adds alike to Cs and Cf.
foreach {i j sx sy} {1 2 -1 1  4 2 1 1  4 1 1 -1  1 1 -1 -1} {
    set x1 [expr {[ux $i] + $sx * 3.0}]
    set x2 [expr {[ux $i] + $sx * 6.95}]
    set y1 [expr {[uy $j] - $sy * 1.4}]
    set y2 [expr {[uy $j] - $sy * 3.45}]
    r metal6 [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
}

# both top plates leave at the top edge over the dummies
foreach {i net} {1 TOPP 4 TOPN} {
    c via6 [ux $i] [uy 2] 1.9 1.9
    r metal7 [expr {[ux $i] - 1.0}] [expr {[uy 2] - 1.0}] [expr {[ux $i] + 1.0}] 22.1
    pin $net metal7 [ux $i] 21.0
}

# FEEDBACK PLATES
# The Cf lines join below the array on Metal3 and go down beside the
# gating row to the feedback switches.
foreach {name y} {CFP1 -23.5 CFP2 -23.5 CFN1 -24.6 CFN2 -24.6} {
    r metal4 [expr {$tabx($name) - 0.3}] [expr {$y - 0.3}] [expr {$tabx($name) + 0.3}] $taby($name)
    c via3 $tabx($name) $y 0.4 0.4
}
r metal3 [expr {$tabx(CFP1) - 0.3}] -23.8 [expr {$tabx(CFP2) + 0.3}] -23.2
r metal3 [expr {$tabx(CFN2) - 0.3}] -24.9 [expr {$tabx(CFN1) + 0.3}] -24.3
pin BFP metal3 [expr {$tabx(CFP1) + 1.0}] -23.5
pin BFN metal3 [expr {$tabx(CFN1) - 1.0}] -24.6

# REFERENCE SWITCHES
# Each Cs plate line drops straight onto its PMOS, then its NMOS.
set yp -30.0
set yn -37.0
# The nmos sit off their plate line so that a gate contact stub lands on
# the output of the driving cell below.
set switches {
    CSPA -8 -8.215 XMPAH XMPAL -1
    CSNB -4 -3.865 XMNBH XMNBL -1
    CSPB  4  4.255 XMPBH XMPBL  1
    CSNA  8  8.095 XMNAH XMNAL  1
}
foreach {name x xn pname nname side} $switches {
    place $pswitch $pname $x $yp
    place $nswitch $nname $xn $yn

    # pmos drains 0 and +/-1.02 to the plate, sources to VREFP
    r metal3 [expr {$x - 1.12}] [expr {$yp + 0.5}] [expr {$x + 1.12}] [expr {$yp + 1.3}]
    foreach dx {-1.02 0 1.02} { c via2 [expr {$x + $dx}] [expr {$yp + 0.9}] 0.2 0.6 }
    foreach dx {-0.51 0.51} { c via2 [expr {$x + $dx}] [expr {$yp - 1.0}] 0.2 0.6 }
    c via3 $x [expr {$yp + 0.9}] 0.62 0.62

    # nmos drains +/-0.51 to the plate, source to VREFN
    r metal3 [expr {$xn - 0.61}] [expr {$yn + 0.2}] [expr {$xn + 0.61}] [expr {$yn + 1.0}]
    foreach dx {-0.51 0.51} { c via2 [expr {$xn + $dx}] [expr {$yn + 0.6}] 0.2 0.4 }
    c via2 $xn [expr {$yn - 0.6}] 0.2 0.4
    c via3 $xn [expr {$yn + 0.6}] 0.62 0.62

    r metal4 [expr {$tabx($name) - 0.3}] [expr {$yn + 0.2}] [expr {$tabx($name) + 0.3}] $taby($name)
    c metal4 $x [expr {$yp + 0.9}] 0.8 0.8
    r metal4 [expr {min($x, $xn) - 0.4}] [expr {$yn + 0.2}] [expr {max($x, $xn) + 0.4}] [expr {$yn + 1.0}]
    set nx($name) $xn

    # gate bar of the pmos widened outwards for its gate line
    r metal2 [expr {$x - 1.02 + ($side < 0 ? -0.7 : 0)}] [expr {$yp - 2.82}] [expr {$x + 1.02 + ($side > 0 ? 0.7 : 0)}] [expr {$yp - 2.62}]
}
r metal3 -9.5 [expr {$yp - 1.5}] 9.5 [expr {$yp - 0.5}]
r metal3 -9.5 [expr {$yn - 1.0}] 9.5 [expr {$yn - 0.2}]
pin VREFP metal3 -9.0 [expr {$yp - 1.0}]
pin VREFN metal3 -9.0 [expr {$yn - 0.6}]
foreach name {CSPA CSNB CSPB CSNA} net {BSPA BSNB BSPB BSNA} {
    pin $net metal4 $tabx($name) -26.0
}

# guard rings and wells merged in pairs
foreach x {-6 6} {
    r metal1 [expr {$x - 0.5}] [expr {$yp - 1.0}] [expr {$x + 0.5}] [expr {$yp + 1.0}]
    r nwell [expr {$x - 0.5}] [expr {$yp - 3.55}] [expr {$x + 0.5}] [expr {$yp + 3.55}]
}
foreach {left right} {CSPA CSNB CSPB CSNA} {
    r metal1 [expr {$nx($left) + 0.9}] [expr {$yn - 0.3}] [expr {$nx($right) - 0.9}] [expr {$yn + 0.3}]
}

# GATING CELLS
set y0 -48.5
set cells {
    sg13g2_dlygate4sd3_1 XDLY1    -14.69
    sg13g2_inv_1         XINVLOA  -10.37
    sg13g2_inv_1         XINVLOB   -8.93
    sg13g2_fill_2        FILL0     -7.49
    sg13g2_inv_1         XINVHID   -6.53
    sg13g2_inv_1         XINVHIC   -5.09
    sg13g2_fill_2        FILL1     -3.65
    sg13g2_fill_2        FILL2     -2.69
    sg13g2_inv_1         XINVLATE  -1.73
    sg13g2_nor2_1        XNORLATE  -0.29
    sg13g2_fill_2        FILL4      1.63
    sg13g2_nor2_1        XNORHI     2.59
    sg13g2_nand2_1       XNANDHI    4.51
    sg13g2_nor2_1        XNORLO     6.43
    sg13g2_nand2_1       XNANDLO    8.35
    sg13g2_dlygate4sd3_1 XDLY2     10.27
}
foreach {cell name x} $cells {
    place $cell $name $x $y0
    set origin($name) $x
}

# pin positions in cell coordinates (x, y)
proc at {name dx dy} {
    global origin y0
    return [list [expr {$origin($name) + $dx}] [expr {$y0 + $dy}]]
}

# GATE LINES
# Metal2, from each switch gate straight down to its driver's output.
proc gate_line {x ytop cell dx dy} {
    global origin y0
    set x [grid $x]
    set ybot [expr {$y0 + $dy}]
    r metal2 [expr {$x - 0.1}] [expr {$ybot - 0.15}] [expr {$x + 0.1}] $ytop
    c via1 $x $ybot 0.2 0.2
}
set ypg [expr {$yp - 2.72}]
set yng [expr {$yn - 1.47}]
gate_line -9.40 $ypg XINVLOA 0.97 2.7
gate_line -7.96 $yng XINVLOB 0.97 2.7
gate_line -5.56 $ypg XINVHID 0.97 2.7
gate_line -4.12 $yng XINVHIC 0.97 2.7
gate_line  4.00 $yng XNORHI  1.41 2.7
gate_line  5.47 $ypg XNANDHI 0.96 2.7
gate_line  7.84 $yng XNORLO  1.41 2.7
gate_line  9.31 $ypg XNANDLO 0.96 2.7

# INVERTER INPUTS
# Metal3 tracks over the gating row take UPB, DNA, UPC and DND across to
# the inverters of the other half.
foreach {y xline cell} {
    -40.0 9.31 XINVLOB
    -40.6 7.84 XINVLOA
    -41.2 5.47 XINVHIC
    -41.8 4.00 XINVHID
} {
    set x [grid [expr {$origin($cell) + 0.4675}]]
    set ypin [expr {$y0 + 1.685}]
    r metal3 [expr {min($x, $xline) - 0.2}] [expr {$y - 0.15}] [expr {max($x, $xline) + 0.2}] [expr {$y + 0.15}]
    c via2 $xline $y 0.2 0.2
    c via2 $x $y 0.2 0.2
    r metal2 [expr {$x - 0.1}] [expr {$ypin - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
    c via1 $x $ypin 0.2 0.2
}

# DECISIONS AND CLOCKS
# DHI and DLO on Metal3, clocks on Metal4, both under the gating row and
# reached by Metal2 lines that cross them at right angles.
proc drop {x dy ytrack layer} {
    global y0
    set x [grid $x]
    set ypin [expr {$y0 + $dy}]
    r metal2 [expr {$x - 0.1}] [expr {$ytrack - 0.2}] [expr {$x + 0.1}] [expr {$ypin + 0.15}]
    c via1 $x $ypin 0.2 0.2
    c via2 $x $ytrack 0.2 0.2
    c metal3 $x $ytrack 0.4 0.4
    if {$layer eq "metal4"} {
        c via3 $x $ytrack 0.2 0.2
        c metal4 $x $ytrack 0.4 0.4
    }
}
proc hline {layer y x1 x2} {
    r $layer [expr {$x1 - 0.2}] [expr {$y - 0.15}] [expr {$x2 + 0.2}] [expr {$y + 0.15}]
}

# LATE AMPLIFY PHASE
# p2late and p2lateb run on Metal3 over the gating row to the NAND and NOR
# inputs, and go down over the fill cells to the Metal4 tracks of the
# equalize switch below.
set ylate -42.4
set ylateb -43.0
proc riser {x ypin ytrack} {
    set x [grid $x]
    r metal2 [expr {$x - 0.1}] [expr {min($ypin, $ytrack) - 0.15}] [expr {$x + 0.1}] [expr {max($ypin, $ytrack) + 0.15}]
    c via1 $x $ypin 0.2 0.2
    c via2 $x $ytrack 0.2 0.2
}
set xlate_down -3.35
set xlateb_down -2.85
set late_x [list $xlate_down]
set lateb_x [list $xlateb_down]
foreach {net cell dx dy} {
    p2late  XNORLATE 1.41  2.7
    p2late  XINVLATE 0.4675 1.685
    p2late  XNANDHI  1.435 1.685
    p2late  XNANDLO  1.435 1.685
    p2lateb XINVLATE 0.97  2.7
    p2lateb XNORHI   0.515 1.685
    p2lateb XNORLO   0.515 1.685
} {
    set x [expr {$origin($cell) + $dx}]
    if {$net eq "p2late"} {
        riser $x [expr {$y0 + $dy}] $ylate
        lappend late_x [grid $x]
    } else {
        riser $x [expr {$y0 + $dy}] $ylateb
        lappend lateb_x [grid $x]
    }
}
set xs [lsort -real $late_x]
hline metal3 $ylate [lindex $xs 0] [lindex $xs end]
set xs [lsort -real $lateb_x]
hline metal3 $ylateb [lindex $xs 0] [lindex $xs end]

set ydhi -49.6
drop [expr {$origin(XNORHI) + 1.4125}] 1.685 $ydhi metal3
drop [expr {$origin(XNANDHI) + 0.475}] 1.685 $ydhi metal3
hline metal3 $ydhi [expr {$origin(XNORHI) + 1.4125}] [expr {$origin(XNANDHI) + 0.475}]
drop [expr {$origin(XNORLO) + 1.4125}] 1.685 $ydhi metal3
drop [expr {$origin(XNANDLO) + 0.475}] 1.685 $ydhi metal3
hline metal3 $ydhi [expr {$origin(XNORLO) + 1.4125}] [expr {$origin(XNANDLO) + 0.475}]
pin DHI metal3 [expr {$origin(XNORHI) + 1.4125}] $ydhi
pin DLO metal3 [expr {$origin(XNORLO) + 1.4125}] $ydhi

# BOOTSTRAPPED SWITCHES
# XFBP and XFBN flank the gating row as a mirrored pair with their pins
# facing inwards, and XEQ lies below with its pins facing up. Pin layers and
# heights are read from the switch cell, whose pins all sit on its left edge.
set mag [open $out/artpipe_bootsw.mag]
set unitum 0.01
foreach line [split [read $mag] \n] {
    switch -- [lindex $line 0] {
        magscale { set unitum [expr {0.01 * [lindex $line 1] / [lindex $line 2]}] }
        rlabel {
            lassign $line - layer x1 y1 x2 y2 - name
            set sw($name) [list $layer [expr {$y1 * $unitum}] [expr {$y2 * $unitum}]]
        }
    }
}
close $mag
proc swlayer {name} { global sw; return [lindex $sw($name) 0] }
proc swmid {name} { global sw; return [expr {([lindex $sw($name) 1] + [lindex $sw($name) 2]) / 2.0}] }
proc swlo {name} { global sw; return [lindex $sw($name) 1] }
proc swhi {name} { global sw; return [lindex $sw($name) 2] }

# via from a Metal3 or Metal4 line of ours onto a pin
proc land {name x y} {
    if {[swlayer $name] ne "metal3"} {
        c via3 $x $y 0.2 0.2
    }
}

set yb -62.2
set xb 16.5
place artpipe_bootsw XFBP [expr {-$xb}] $yb h
place artpipe_bootsw XFBN $xb $yb
set xq -12.0
set yq -67.5
place artpipe_bootsw XEQ $xq $yq 90

set yck(p2)   [expr {$yb + [swmid ON]}]
set yck(p2b)  [expr {$yb + [swmid ONB]}]
set yck(p2bd) [expr {$yb + [swmid ONBD]}]
set yck(p2lateb) -54.2
set yck(p2late)  -54.9
set yck(p2lated) -55.6
foreach {net cell dx dy} {
    p2b     XDLY2    0.6    1.745
    p2bd    XDLY2    3.8375 2.3
    p2b     XNORLATE 0.515  1.685
    p2bd    XNORLATE 1.4125 1.685
    p2late  XDLY1    0.6    1.745
    p2lated XDLY1    3.8375 2.3
} {
    set x [expr {$origin($cell) + $dx}]
    drop $x $dy $yck($net) metal4
    lappend ckx($net) $x
}

# p2late and p2lateb come down beside the gating cells from their Metal3 lines
foreach {net x ytop} [list p2late $xlate_down $ylate p2lateb $xlateb_down $ylateb] {
    set ty $yck($net)
    r metal2 [expr {$x - 0.1}] [expr {$ty - 0.2}] [expr {$x + 0.1}] [expr {$ytop + 0.15}]
    c via2 $x $ytop 0.2 0.2
    c via2 $x $ty 0.2 0.2
    c metal3 $x $ty 0.4 0.4
    c via3 $x $ty 0.2 0.2
    c metal4 $x $ty 0.4 0.4
    lappend ckx($net) $x
}

# p2 clocks run straight into both feedback switches
foreach net {p2 p2b p2bd} pin {ON ONB ONBD} {
    r metal4 [expr {-$xb + 0.1}] [expr {$yck($net) - 0.2}] [expr {$xb - 0.1}] [expr {$yck($net) + 0.2}]
    if {[swlayer $pin] eq "metal3"} {
        foreach s {-1 1} {
            c via3 [expr {$s * ($xb - 0.2)}] $yck($net) 0.2 0.2
        }
    }
}

# the late phase reaches the equalize switch on Metal5
foreach net {p2lateb p2late p2lated} pin {ON ONB ONBD} {
    set x [expr {$xq + [swmid $pin]}]
    lappend ckx($net) $x
    set xs [lsort -real $ckx($net)]
    hline metal4 $yck($net) [lindex $xs 0] [lindex $xs end]
    c via4 $x $yck($net) 0.2 0.2
    c metal4 $x $yck($net) 0.4 0.4
    c via4 $x [expr {$yq + 0.3}] 0.2 0.2
    c metal4 $x [expr {$yq + 0.3}] 0.4 0.4
    if {[swlayer $pin] eq "metal3"} {
        c via3 $x [expr {$yq + 0.3}] 0.2 0.2
    }
    r metal5 [expr {$x - 0.2}] [expr {$yq + 0.1}] [expr {$x + 0.2}] [expr {$yck($net) + 0.2}]
}
pin p2  metal4 [expr {$origin(XNANDHI) + 1.435}] $yck(p2)
pin p2b metal4 [expr {$origin(XNORLO) + 0.515}] $yck(p2b)

# p1 has no load in this cell since the equalizer follows p2late. Its port
# stays for the level above, on a pad of its own.
c metal4 0.0 -54.2 0.4 0.6
pin p1 metal4 0.0 -54.2

# Cf plates to the B pins
foreach s {-1 1} net {BFP BFN} y {-23.5 -24.6} {
    set x [expr {$s * 15.5}]
    set yB [expr {$yb + [swmid B]}]
    c via2 $x $y 0.2 0.2
    r metal2 [expr {$x - 0.1}] [expr {$yB - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.2}]
    c via2 $x $yB 0.2 0.2
    r metal3 [expr {$s * ($xb - 0.1)}] [expr {$yb + [swlo B]}] [expr {$s * 15.3}] [expr {$yb + [swhi B]}]
    land B [expr {$s * ($xb - 0.2)}] $yB
}

# outputs to the A pins, OUTN on to B of XEQ
set ya [expr {$yb + [swmid A]}]
set ya1 [expr {$yb + [swlo A]}]
set ya2 [expr {$yb + [swhi A]}]
set xa1 [expr {$xq + [swlo A]}]
set xa2 [expr {$xq + [swhi A]}]
set xb1 [expr {$xq + [swlo B]}]
set xb2 [expr {$xq + [swhi B]}]
r metal3 [expr {-$xb + 0.1}] $ya1 $xa2 $ya2
r metal3 $xa1 [expr {$yq + 0.1}] $xa2 $ya2
r metal3 [expr {$xb - 0.1}] $ya1 $xb1 $ya2
r metal3 $xb1 [expr {$yq + 0.1}] $xb2 $ya2
foreach s {-1 1} { land A [expr {$s * ($xb - 0.2)}] $ya }
land A [expr {($xa1 + $xa2) / 2.0}] [expr {$yq + 0.3}]
land B [expr {($xb1 + $xb2) / 2.0}] [expr {$yq + 0.3}]
pin OUTP metal3 [expr {-$xb + 1.0}] $ya
pin OUTN metal3 [expr {$xb - 1.0}] $ya

# SUPPLIES
# VDDA comes down from the pmos guard rings to the gating row's upper rail
# and on to a strap through the switch VDDA pins. VSS goes from the nmos
# rings to the lower rail and on to a strap through the switch VSS pins.
set yvdd [expr {$yb + [swmid VDDA]}]
set yvss [expr {$yb + [swmid VSS]}]
r metal1 [expr {-$xb + 0.1}] [expr {$yb + [swlo VDDA]}] [expr {$xb - 0.1}] [expr {$yb + [swhi VDDA]}]
r metal1 [expr {-$xb + 0.1}] [expr {$yvss - 0.35}] [expr {$xb - 0.1}] [expr {$yvss + 0.35}]
r metal1 [expr {$xq + [swlo VSS]}] [expr {$yq + 0.1}] [expr {$xq + [swhi VSS]}] $yvss
set xv [expr {$xq + [swmid VDDA]}]
c via1 $xv [expr {$yq + 0.3}] 0.2 0.2
c via1 $xv $yvdd 0.2 0.2
r metal2 [expr {$xv - 0.2}] [expr {$yq + 0.1}] [expr {$xv + 0.2}] [expr {$yvdd + 0.2}]

foreach s {-1 1} {
    set x [expr {$s * 10.9}]
    r metal1 [expr {$s * 9.5}] [expr {$yp - 0.5}] [expr {$s * 11.2}] [expr {$yp + 0.5}]
    c via1 $x $yp 0.2 0.2
    r metal2 [expr {$x - 0.25}] [expr {$y0 + 3.6}] [expr {$x + 0.25}] [expr {$yp + 0.3}]
    c via1 $x [expr {$y0 + 3.78}] 0.2 0.2

    set x [expr {$s * 12.5}]
    c via1 $x [expr {$y0 + 3.78}] 0.2 0.2
    c via1 $x $yvdd 0.2 0.2
    r metal2 [expr {$x - 0.2}] [expr {$yvdd - 0.2}] [expr {$x + 0.2}] [expr {$y0 + 3.98}]

    set x [expr {$s * 2.1}]
    set ring [expr {$s < 0 ? $nx(CSNB) + 1.0 : $nx(CSPB) - 1.0}]
    r metal1 $ring [expr {$yn - 0.3}] [expr {$s * 1.8}] [expr {$yn + 0.3}]
    c via1 $x $yn 0.2 0.2
    r metal2 [expr {$x - 0.2}] [expr {$y0 - 0.15}] [expr {$x + 0.2}] [expr {$yn + 0.3}]
    c via1 $x $y0 0.2 0.2

    set x [expr {$s * 13.3}]
    c via1 $x $y0 0.2 0.2
    c via1 $x $yvss 0.2 0.2
    r metal2 [expr {$x - 0.2}] [expr {$yvss - 0.2}] [expr {$x + 0.2}] [expr {$y0 + 0.2}]
}

# The dummy ring ties to the nmos guard rings over Metal3 above the
# feedback switches.
foreach s {-1 1} {
    set x [expr {$s * 30.0}]
    set ring [expr {$s < 0 ? $nx(CSPA) - 1.0 : $nx(CSNA) + 1.0}]
    r metal5 [expr {$x - 0.5}] -23.3 [expr {$x + 0.5}] -22.0
    c via4 $x -22.89 0.62 0.62
    c metal4 $x -22.89 0.8 0.8
    r metal4 [expr {$x - 0.3}] -25.9 [expr {$x + 0.3}] -22.5
    c via3 $x -25.7 0.2 0.2
    r metal3 [expr {$x + $s * 0.3}] -25.9 [expr {$s * 11.7}] -25.5
    c via2 [expr {$s * 12.0}] -25.7 0.2 0.2
    r metal2 [expr {$s * 12.0 - 0.2}] [expr {$yn - 0.3}] [expr {$s * 12.0 + 0.2}] -25.5
    c via1 [expr {$s * 12.0}] $yn 0.2 0.2
    r metal1 [expr {$s * 12.3}] [expr {$yn - 0.3}] $ring [expr {$yn + 0.3}]
}

r metal1 $origin(XDLY1) [expr {$y0 - 0.22}] [expr {$origin(XDLY1) + 4.32}] [expr {$y0 + 0.22}]
pin VSS metal1 [expr {$origin(XDLY1) + 1.0}] $y0
r metal1 $origin(XDLY1) [expr {$y0 + 3.56}] [expr {$origin(XDLY1) + 4.32}] [expr {$y0 + 4.0}]
pin VDDA metal1 [expr {$origin(XDLY1) + 1.0}] [expr {$y0 + 3.78}]

# WRITE
select top cell
cd $out
set keep [list $top $unit $pswitch $nswitch]
foreach {cell name x} $cells { if {[lsearch $keep $cell] < 0} { lappend keep $cell } }
eval writeall force $keep
cd $root
quit -noprompt
