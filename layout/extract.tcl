# ----------------------------------------------------------------------------
# extract.tcl: flat extraction of a drawn cell for simulation
# ----------------------------------------------------------------------------
# The cell is named by the environment variable CELL.

crashbackups stop
drc off
set cell $::env(CELL)
gds read build/layout/$cell.gds
if {[cellname list exists $cell] eq 0} {
    puts "Error: no cell $cell in build/layout/$cell.gds"
    quit -noprompt
}

# Flat copy
load $cell
select top cell
expand
flatten -dotoplabels ${cell}_flat
load ${cell}_flat

# Devices and every coupling capacitance, no wire resistance
cd build/extracted
extract do local
extract no resistance
extract do aliases
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o ${cell}_flat.spice
puts "EXTRACTION DONE"
quit -noprompt
