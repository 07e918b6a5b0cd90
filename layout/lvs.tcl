# Netgen LVS of fgcomp against its schematic

set build build/layout
if {[info exists env(LAYOUT_BUILD)]} { set build $env(LAYOUT_BUILD) }

# Drop the dummy units, whose plates are both on VSS, as the layout is read
set layout [readnet spice $build/extract/fgcomp_lvs.spice]
ignore shorted "$layout cap_cmim"
set schematic [readnet spice cells/fgcomp.spice]
lvs "$layout fgcomp" "$schematic fgcomp" layout/lvs_setup.tcl $build/lvs.txt -json
