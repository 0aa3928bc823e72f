# PLACEMENT
# Drawn cells of one stage side by side, for the layout picture only. The bootstrapped
# switch appears inside the sampler and the capacitor DAC.
units microns
set root [pwd]
cd $root/build/layout
addpath $root/build/layout
load artpipe_view -force
box values 0 0 0 0
set x 0.0
foreach cell {artpipe_capdac artpipe_sampler artpipe_ota artpipe_negres artpipe_cmfb} {
    load $cell
    select top cell
    set bbox [box values]
    set width [expr {[lindex $bbox 2] - [lindex $bbox 0]}]
    load artpipe_view
    box values $x 0 $x 0
    getcell $cell
    set x [expr {$x + $width + 10.0}]
}

# OUTPUT
gds write $root/build/layout/artpipe_view.gds
quit -noprompt
