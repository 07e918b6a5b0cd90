# Tests of the own rule checks on small layouts
package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. layout rules.tcl]

set folder [makeDirectory rules_cases]

# Write a case and count its violations of one rule
proc violations {name rule args} {
    global here folder
    set gds [file join $folder [join [list $name {*}$args] _].gds]
    exec $::env(PYTHON_EXE) [file join $here cases rule_layouts.py] $name $gds {*}$args
    foreach {entry check arguments} $rules::table {
        if {$entry eq $rule} {
            return [lindex [rules::measure $gds $check $arguments] 0]
        }
    }
    error "no rule $rule"
}

test latchup-far {N+ 21 um from a tie breaks LU.b} -body {
    violations latchup LU.b 21
} -result 1

test latchup-near {N+ 19 um from a tie meets LU.b} -body {
    violations latchup LU.b 19
} -result 0

test latchup-part {a strip whose far end passes 20 um breaks LU.b} -body {
    violations strip LU.b 24
} -result 1

test latchup-well {N+ inside an NWell is not checked} -body {
    violations nwell LU.b 30
} -result 0

test metal1-close {wide Metal1 lines 0.21 um apart break the 0.22 um rule} -body {
    violations lines M1.wide 8 0.5 0.21 5
} -result 1

test metal1-legal {wide Metal1 lines 0.23 um apart meet it} -body {
    violations lines M1.wide 8 0.5 0.23 5
} -result 0

test metal1-narrow {narrow Metal1 lines 0.21 um apart are not wide} -body {
    violations lines M1.wide 8 0.25 0.21 5
} -result 0

test metal1-short {a run of 0.8 um is below the 1 um run} -body {
    violations lines M1.wide 8 0.5 0.21 0.8
} -result 0

test metal2-close {wide Metal2 lines 0.23 um apart break the 0.24 um rule} -body {
    violations lines M2.wide 10 0.5 0.23 5
} -result 1

test metal2-tight {wide Metal2 lines 0.21 um apart break it too} -body {
    violations lines M2.wide 10 0.5 0.21 5
} -result 1

test metal2-legal {wide Metal2 lines 0.25 um apart meet it} -body {
    violations lines M2.wide 10 0.5 0.25 5
} -result 0

test metal2-wide10 {Metal2 lines 12 um wide and 12 um long need 0.6 um} -body {
    list [violations lines M2.wide10 10 12 0.5 12] [violations lines M2.wide10 10 12 0.65 12]
} -result {1 0}

test topmetal2 {TopMetal2 lines 6 um wide over 60 um need 5 um} -body {
    list [violations lines TM2.wide 134 6 4 60] [violations lines TM2.wide 134 6 5.5 60]
} -result {1 0}

test missing-gds {a missing GDS fails} -body {
    rules::check [file join $folder none.gds]
} -returnCodes error -match glob -result {rules: no GDS*}

test whole-check {a clean layout passes every rule} -body {
    set gds [file join $folder clean.gds]
    exec $::env(PYTHON_EXE) [file join $here cases rule_layouts.py] latchup $gds 10
    rules::check $gds
} -result 0 -output {*} -match glob

cleanupTests
