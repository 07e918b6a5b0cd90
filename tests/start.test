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

test guess-reads-first-point {the first guess takes node voltages of the first point only} -body {
    start::read_raw_point [file join $here cases guess_point_raw.txt]
} -result {v(clk) 6.274796354741100e-09 v(xdut.xbias.pg) 5.221079000000000e-01}

test guess-nodeset-lines {the guess is written as .nodeset lines, eight nodes to a line} -body {
    set point {}
    for {set index 0} {$index < 10} {incr index} {
        dict set point v(n$index) [expr {$index * 0.1}]
    }
    set lines [start::nodeset_lines $point]
    list [llength $lines] [string range [lindex $lines 0] 0 21] [lindex $lines 1]
} -result {2 {.nodeset v(n0)=0 v(n1)} {+ v(n8)=0.8 v(n9)=0.9}}

test guess-not-raw {a file that is not an ASCII raw file fails} -setup {
    set path [file join [tcltest::temporaryDirectory] notraw.raw]
    set handle [open $path w]
    puts $handle "Error: no simulations run"
    close $handle
} -body {
    start::read_raw_point $path
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {start: * is not an ASCII raw file}

test guess-short-raw {a raw file whose first point is cut short fails} -setup {
    set path [file join [tcltest::temporaryDirectory] short.raw]
    set handle [open [file join $here cases guess_point_raw.txt] r]
    set lines [lrange [split [read $handle] \n] 0 15]
    close $handle
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
} -body {
    start::read_raw_point $path
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {start: * has no value of variable 3 in its first point}

test guess-missing-raw {a missing raw file fails} -body {
    start::read_raw_point [file join $here cases no_such.raw]
} -returnCodes error -match glob -result {couldn't open *}

test guess-nan-raw {a raw file whose first point holds NaN fails} -setup {
    set path [file join [tcltest::temporaryDirectory] nan.raw]
    set handle [open [file join $here cases guess_point_raw.txt] r]
    set text [string map {5.221079000000000e-01 nan} [read $handle]]
    close $handle
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
} -body {
    start::read_raw_point $path
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {start: * gives variable 2 the value nan, which is no guess}

test stop-sized-known {three periods of 50 ns with 3% to spare end at 4.5 * 51.5 + 2 = 233.75, so 234 ns} -body {
    start::stop_sized 50e-9 0.03
} -result 234

test stop-sized-no-margin {with no margin the run ends 2 ns after the last edge needed} -body {
    start::stop_sized 40e-9 0.0
} -result 182

test stop-sized-garbled {a period that is not a number fails} -body {
    start::stop_sized 5x0e-9 0.03
} -returnCodes error -result {start: no run length from period '5x0e-9' and margin '0.03'}

test stop-sized-negative-margin {a negative margin fails} -body {
    start::stop_sized 50e-9 -0.01
} -returnCodes error -result {start: no run length from period '50e-9' and margin '-0.01'}

cleanupTests
