# Tests of the trim search bench helpers
package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. benches lib logic.tcl]

proc case_text {name} {
    set handle [open [file join $::here cases $name] r]
    set text [read $handle]
    close $handle
    return $text
}

test figure-last {the last printed count of a name is taken} -body {
    logic::figure "failures = 3\ncases = 46\nfailures = 0\n" failures
} -result 0

test figure-missing {a name that was never printed fails} -body {
    logic::figure "cases = 46\n" failures
} -returnCodes error -result {logic: no value of failures in the log}

test figure-garbled {a value that is no count fails} -body {
    logic::figure "failures = x\n" failures
} -returnCodes error -result {logic: failures is no count: x}

test figure-negative {a negative count fails} -body {
    logic::figure "unknown_outputs = -1\n" unknown_outputs
} -returnCodes error -result {logic: unknown_outputs is no count: -1}

test figure-prefix {a longer name that ends in the name is not taken} -body {
    logic::figure "late_failures = 2\n" failures
} -returnCodes error -result {logic: no value of failures in the log}

test version-new {Icarus 13.0 is taken} -body {
    logic::version "Icarus Verilog version 13.0 (stable) (v13_0)\n"
} -result 13.0

test version-old {Icarus 12.0 is refused} -body {
    logic::version "Icarus Verilog version 12.0 (stable) ()\n"
} -returnCodes error -match glob -result {logic: Icarus 12.0 is older than 13.0*}

test version-garbled {a banner with no version fails} -body {
    logic::version "iverilog: command not found\n"
} -returnCodes error -match glob -result {logic: no Icarus version*}

test cells-clean {a report with flip-flops and no latch} -body {
    logic::cells [case_text yosys_stat_clean.txt]
} -result {cells 200 flip_flops 116 latches 0}

test cells-latch {every latch kind is counted} -body {
    logic::cells [case_text yosys_stat_latch.txt]
} -result {cells 12 flip_flops 3 latches 7}

test cells-empty {a report with no cell counts fails} -body {
    logic::cells "ERROR: Module trimsearch not found\n"
} -returnCodes error -result {logic: no cell counts in the Yosys report}

test counts-known {20 MHz over 36 cycles of 1 us gives 720 counts} -body {
    format %.6f [logic::counts 20e6 36 1e-6]
} -result 720.000000

# Steps of 1%, 1.98% and 0.97% from 100, 101 and 103
test step-smallest {the smallest step is taken, as a share of the lower code} -body {
    format %.6f [logic::smallest_step {100.0 101.0 103.0 104.0}]
} -result 0.009709

test step-flat {two codes of the same frequency fail} -body {
    logic::smallest_step {100.0 101.0 101.0}
} -returnCodes error -result {logic: two adjacent codes give the same frequency}

test step-short {one code has no step} -body {
    logic::smallest_step {100.0}
} -returnCodes error -result {logic: a step needs at least two codes}

# 2 / (0.0028 * 20) = 35.7 cycles, so 36, and 720 counts of 1/720 = 0.139%
test window-known {a step of 0.28% at 20 MHz and 1 us takes 36 cycles} -body {
    logic::window 0.0028 20e6 1e-6
} -result 36

test window-exact {a window that comes out whole is not lengthened} -body {
    logic::window 0.004 20e6 1e-6
} -result 25

test position-code {a whole position gives its code's frequency} -body {
    logic::position_frequency {10.0 11.0 13.0} 1
} -result 11.0

test position-midway {a half position gives the mean of two codes} -body {
    logic::position_frequency {10.0 11.0 13.0} 1.5
} -result 12.0

test position-quarter {a position between a code and midway fails} -body {
    logic::position_frequency {10.0 11.0 13.0} 0.25
} -returnCodes error -result {logic: position 0.25 is neither on a code nor midway between two}

test position-top {a half position above the top code fails} -body {
    logic::position_frequency {10.0 11.0 13.0} 2.5
} -returnCodes error -result {logic: position 2.5 lies outside codes 0 to 2}

test position-below {a negative position fails} -body {
    logic::position_frequency {10.0 11.0 13.0} -1
} -returnCodes error -result {logic: position -1 lies outside codes 0 to 2}

test nearest-inside {the nearest code is found} -body {
    logic::nearest {10.0 11.0 13.0 16.0} 12.9
} -result 2

test nearest-tie {a tie keeps the lower code} -body {
    logic::nearest {10.0 11.0 13.0 16.0} 12.0
} -result 1

test nearest-beyond {a frequency beyond the top takes the top code} -body {
    logic::nearest {10.0 11.0 13.0 16.0} 40.0
} -result 3

# The bench reads its cards before it compiles or simulates anything
test cards-missing {the d_cosim bench fails without the corners' model cards} -setup {
    set folder [file join [tcltest::temporaryDirectory] trimsearch_cards]
    file mkdir [file join $folder cards] [file join $folder run]
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) [file join $folder run]
    set handle [open [file join $folder cards typical.lib] w]
    puts $handle [case_text model_card.lib]
    close $handle
} -body {
    list [catch {exec [info nameofexecutable] [file join $::here .. benches trimsearch.tcl] \
        -cards [file join $folder cards] 2>@1} message] \
        [regexp {no model card \S+slow_cold.lib, \S+fast_hot.lib} $message]
} -cleanup {
    unset ::env(SIGNOFF_DIR)
    array set ::env $saved
    file delete -force $folder
} -result {1 1}

cleanupTests
