# Tests of the whole-circuit start helpers
package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. benches lib decks.tcl]
source [file join $here .. benches lib start.tcl]

set ::env(SIGNOFF_HEADER) header.spice
set ::env(SIGNOFF_NETLIST) cells.spice

test bias-operating-point {the bias deck reads VB and READY at the operating point with EN high} -body {
    set lines [split [start::bias_deck 1.2 27 0.3587] \n]
    list [expr {[lsearch $lines "op"] >= 0}] \
        [expr {[lsearch $lines "let vb_settled = v(vb)"] >= 0}] \
        [expr {[lsearch $lines "VENIN enin 0 {vdd}"] >= 0}] \
        [expr {[lsearch $lines "VREFIN vref 0 0.3587"] >= 0}] \
        [expr {[lsearch -glob $lines ".tran*"] < 0}]
} -result {1 1 1 1 1}

test bias-garbled-level {a VREF level that is not a number fails} -body {
    start::bias_deck 1.2 27 0.35x
} -returnCodes error -result {start: VREF level '0.35x' is not a number}

test bias-missing-level {an empty VREF level fails} -body {
    start::bias_deck 1.2 27 {}
} -returnCodes error -result {start: VREF level '' is not a number}

cleanupTests
