# Tests of the whole-circuit start helpers
package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. benches lib decks.tcl]
source [file join $here .. benches lib start.tcl]

set ::env(SIGNOFF_HEADER) header.spice
set ::env(SIGNOFF_NETLIST) cells.spice
set ::env(SIGNOFF_VREF) 0.4
set ::env(SIGNOFF_CORNER) typical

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

test running-unknown-corner {a corner without running levels fails} -setup {
    set saved $::env(SIGNOFF_CORNER)
    set ::env(SIGNOFF_CORNER) nocorner
} -body {
    start::running_vref 64
} -cleanup {
    set ::env(SIGNOFF_CORNER) $saved
} -returnCodes error -result {start: no running levels for corner 'nocorner'}

test running-vref-sags-with-code {VREF sags more at a higher code, where the period is shorter} -body {
    set low [start::running_vref 0]
    set high [start::running_vref 127]
    list [expr {$low < 0.4 && $low > 0.36}] [expr {$high < $low}]
} -result {1 1}

test precharge-levels-order {half B has just shared, so it starts below half A, and both below VREF} -body {
    lassign [start::precharge_levels 0.345 127] a b
    list [expr {$a < 0.345}] [expr {$b < $a}] [expr {$b > 0.2}]
} -result {1 1 1}

test gate-offset-falls-with-code {the gate offset is largest at code 0} -body {
    list [expr {[start::gate_offset 0] > [start::gate_offset 127]}] [expr {[start::gate_offset 127] > 0}]
} -result {1 1}

cleanupTests
