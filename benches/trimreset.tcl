#!/usr/bin/env tclsh
# Trim search reset test

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches lib logic.tcl]

# Compile and run the reset test
set sources [list {*}$logic::design $logic::model [file join $root benches logic trimreset_tb.sv]]
logic::compile trimreset_tb $sources
set log [logic::simulate trimreset_tb]

# Check that every check point ran
set checks [logic::figure $log checks]
set unknown [logic::figure $log unknown_outputs]
set wrong [logic::figure $log reset_value_errors]
if {$checks < 8} {
    error "trimreset: only $checks of 8 check points ran"
}
puts "trimreset: $unknown unknown output bits and $wrong wrong reset values over $checks check points"
