#!/usr/bin/env tclsh
# Trim search around the clock model

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches lib logic.tcl]

# Compile and run the testbench
set sources [list {*}$logic::design $logic::model [file join $root benches logic trimsearch_tb.sv]]
logic::compile trimsearch_tb $sources
set log [logic::simulate trimsearch_tb]

# Check that every case ran and list the misses
set cases [logic::figure $log cases]
set failures [logic::figure $log failures]
if {$cases == 0} {
    error "trimclock: the testbench ran no cases"
}
foreach line [split $log \n] {
    if {[string match "trimsearch: miss*" $line]} {
        puts "trimclock: listed $line"
    }
}
puts "trimclock: $failures of $cases cases end more than one code from the best"
