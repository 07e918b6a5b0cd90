#!/usr/bin/env tclsh
# Trim search synthesis check

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches lib logic.tcl]

# Synthesise the search with Yosys
set folder [logic::folder trimsynth]
set report [file join $folder stat.txt]
file delete -force $report
set script [join [list \
    "read_slang [join $logic::design] --top trimsearch" \
    "synth -top trimsearch" \
    "check -assert" \
    "tee -q -o $report stat"] "; "]
puts "trimsynth: synthesising trimsearch"
if {[catch {exec yosys -q -l [file join $folder yosys.log] -p $script 2>@1} message]} {
    error "trimsynth: Yosys failed: $message"
}
if {![file exists $report]} {
    error "trimsynth: Yosys wrote no statistics"
}

# Count the cells and refuse any latch
set handle [open $report r]
set counts [logic::cells [read $handle]]
close $handle
dict for {name value} $counts {
    puts "$name = $value"
}
if {[dict get $counts latches] > 0} {
    error "trimsynth: the search synthesises to [dict get $counts latches] latches"
}
if {[dict get $counts flip_flops] == 0} {
    error "trimsynth: the search synthesises to no flip-flops"
}
puts "trimsynth: trimsearch synthesises with no latches"
