# Extraction of fgcomp from its GDS

set build build/layout
if {[info exists env(LAYOUT_BUILD)]} { set build $env(LAYOUT_BUILD) }
file delete -force $build/extract
file mkdir $build/extract
cd $build/extract

# Extract the drawn cells, which keep their ports
addpath ../mag
load fgcomp
select top cell

# Extract devices and coupling capacitance, no resistance
extract do local
extract do capacitance
extract do coupling
extract no resistance
extract all

# Netlist for LVS, flat and without parasitics
ext2spice lvs
ext2spice subcircuit top on
ext2spice hierarchy off
ext2spice -o fgcomp_lvs.spice
puts "extract: wrote fgcomp_lvs.spice"

# Netlist with capacitance, every coupling kept
ext2spice lvs
ext2spice subcircuit top on
ext2spice hierarchy off
ext2spice cthresh 0
ext2spice extresist off
ext2spice -o ../fgcomp_pex.spice
puts "extract: wrote fgcomp_pex.spice"
quit -noprompt
