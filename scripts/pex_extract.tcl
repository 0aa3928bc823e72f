set root [pwd]
set cell $env(PEX_CELL)
set folder $root/build/pex/$cell
file mkdir $folder
addpath $root/build/layout
load $cell
select top cell

# FLATTEN
# The hierarchical extraction piles a node's whole junction area onto one finger and leaves
# the others at zero, so the cell is flattened first. The flat copy is extracted only after it
# has been written and read back, because the copy left in memory extracts capacitances about a
# hundred times too large.
cd $folder
flatten ${cell}_flat
load ${cell}_flat
writeall force ${cell}_flat
flush ${cell}_flat
load ${cell}_flat

# EXTRACT
# Every finger is written as its own device, and pex_merge.tcl merges them.
extract do local
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice merge none
ext2spice cthresh 0
ext2spice -o $folder/magic.spice
quit -noprompt
