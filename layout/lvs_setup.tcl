# Netgen setup for fgcomp

source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/netgen/ihp-sg13g2_setup.tcl
