# Run by jadel::extract, which sets jadel_mag and jadel_folder first.

cd $jadel_folder
load $jadel_mag

# Subcells flatten into the cell, so that its netlists are flat like every
# other cell's. Their labels go, since extresist crashes on the hierarchical
# net names (inst/label) that they would leave.
select top cell
foreach instance [instance list children] {
    select cell $instance
    flatten -nolabels -doinplace
}

# extresist finds its cell from the selection. Without one it stops with
# "Couldn't find def corresponding to box" and writes no .res.ext.
select top cell
extract path $jadel_folder
extract all

# Plain netlist
ext2spice lvs
ext2spice -o plain.spice
puts "jadel: plain netlist written"

# Capacitance only, the reference for the RC netlist's totals
ext2spice lvs
ext2spice cthresh 0
ext2spice -o c.spice
puts "jadel: capacitance netlist written"

# Resistance
ext2sim labels on
ext2sim
extresist all
puts "jadel: resistance extracted"

# RC netlist
ext2spice lvs
ext2spice cthresh 0
ext2spice rthresh 0
ext2spice extresist on
ext2spice -o rc.spice
puts "jadel: rc netlist written"

# Flat layout, for the terminal rule's geometry. Saving under a path renames
# the cell, so it comes last.
save [file join $jadel_folder layout]
puts "jadel: flat layout written"
quit -noprompt
