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

test parameter-known {a number is read from a .param line} -body {
    logic::parameter ".param vdd=1.2\n.param law_step=0.177305e-9 law_n=355\n" law_n
} -result 355

test parameter-missing {a missing parameter fails} -body {
    logic::parameter ".param vdd=1.2\n" law_n
} -returnCodes error -result {logic: no parameter law_n in the deck}

test parameter-suffix {a value with a SPICE suffix fails} -body {
    logic::parameter ".param tester=10n\n" tester
} -returnCodes error -result {logic: parameter tester is no plain number: 10n}

# 50 ns at code 73 with N = 355 is 282 steps of 50 / 282 ns
test law-centre {the law gives 20 MHz at code 73} -body {
    format %.6f [expr {[logic::law [expr {50e-9 / 282}] 355 73] * 1e-6}]
} -result 20.000000

# Code 214 halves the 282 steps from code 73, so the frequency doubles
test law-direction {a higher code gives a higher frequency, twice at half the steps} -body {
    format %.6f [expr {[logic::law [expr {50e-9 / 282}] 355 214] * 1e-6}]
} -result 40.000000

test counts-known {20 MHz over 100 cycles of 10 ns gives 20 counts} -body {
    format %.6f [logic::counts 20e6 100 10e-9]
} -result 20.000000

# The count is 5640 / (355 - code), within 18.5 to 21.5 for 355 - code from
# 262.3 to 304.9, so codes 51 to 92
test reachable-known {20 counts within 1.5 reach codes 51 to 92} -body {
    logic::reachable [expr {50e-9 / 282}] 355 100 10e-9 20 1.5
} -result {51 92}

# Codes 0 to 2 count 15.89 to 15.98, code 3 counts 16.02, so 14.5 within 1.5
# reaches codes 0 to 2
test reachable-end {a target near code 0 reaches only the lowest codes} -body {
    logic::reachable [expr {50e-9 / 282}] 355 100 10e-9 14.5 1.5
} -result {0 2}

# Code 127 counts 24.7, so 30 reaches no code

test reachable-none {a target beyond the range fails} -body {
    logic::reachable [expr {50e-9 / 282}] 355 100 10e-9 30 1.5
} -returnCodes error -result {logic: no code reaches 30 counts within 1.5}

cleanupTests
