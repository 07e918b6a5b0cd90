# Tests of the whole-circuit start helpers
package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. benches lib decks.tcl]
source [file join $here .. benches lib start.tcl]

set ::env(SIGNOFF_HEADER) header.spice
set ::env(SIGNOFF_NETLIST) cells.spice

test bias-read-at-end {the bias deck reads VB at the end of its run} -body {
    set lines [split [start::bias_deck 1.2 27 0.3587] \n]
    set run [lsearch -inline -glob $lines ".tran *"]
    set read [lsearch -inline -glob $lines ".meas tran vb_settled *"]
    regexp {^\.tran \S+ (\S+)$} $run -> stop
    regexp {at=(\S+)$} $read -> instant
    list $stop $instant [expr {[lsearch $lines "VREFIN vref 0 0.3587"] >= 0}]
} -result {8u 8u 1}

test bias-garbled-level {a VREF level that is not a number fails} -body {
    start::bias_deck 1.2 27 0.35x
} -returnCodes error -result {start: VREF level '0.35x' is not a number}

test bias-missing-level {an empty VREF level fails} -body {
    start::bias_deck 1.2 27 {}
} -returnCodes error -result {start: VREF level '' is not a number}

cleanupTests
