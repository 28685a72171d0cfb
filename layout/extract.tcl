# ----------------------------------------------------------------------------
# extract.tcl: flat extraction of the drawn core for simulation
# ----------------------------------------------------------------------------

crashbackups stop
drc off
gds read build/layout/bgr_core.gds
if {[cellname list exists bgr_core] eq 0} {
    puts "Error: no cell bgr_core in build/layout/bgr_core.gds"
    quit -noprompt
}

# Flat copy
load bgr_core
select top cell
expand
flatten -dotoplabels bgr_core_flat
load bgr_core_flat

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
ext2spice -o bgr_core_flat.spice
puts "EXTRACTION DONE"
quit -noprompt
