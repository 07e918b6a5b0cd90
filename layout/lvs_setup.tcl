# Netgen setup for fgcomp: the kit's, less the schematic's wire loads

source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/netgen/ihp-sg13g2_setup.tcl

# Ignore the estimated wire loads, which have no layout
ignore class "-circuit2 cparasitic"
