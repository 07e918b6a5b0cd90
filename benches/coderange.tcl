#!/usr/bin/env tclsh
# Code range, the largest steps and the code law, each code from its own .ic start

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts fgic.tcl]
foreach library {measure decks start} {
    source [file join $root benches lib $library.tcl]
}

# Measure five periods after the first
# The period still wanders by about 0.05% over the first few periods at slow_cold,
# and the tolerance moves that wander, so three periods gave the top step 0.0076%
# of numerical error at slow_cold against 0.005%, and five gave 0.0035% (code 126
# and 127 decks of the CI run of commit 62bbb55, rerun to 350 ns).
set start::periods 5

# Run at the tolerance whose step error the top step's rerun at a tenth of it shows
set reltol 1e-4
lappend start::options ".option reltol=$reltol"
set tight [expr {$reltol / 10.0}]

set vdd [decks::environment SIGNOFF_VDD]
set temp [decks::environment SIGNOFF_TEMP]

# Codes of the steps that matter
# A step either adds bit 0 or carries into one of bits 1 to 6, and the array's
# error in that step is the same wherever in the range it falls, since the gate's
# charge is linear in the trim inputs. The code law T = a * (N - code) makes the
# step grow with the code, so the largest step of each kind is its highest one:
# 126 to 127 for bit 0 and the carries 125 to 126, 123 to 124, 119 to 120,
# 111 to 112, 95 to 96 and 63 to 64. In the CI run of commit eba6aa6, which ran
# every code from 111 to 127, the largest step fell on 119 to 120 at typical and
# fast_hot and on 123 to 124 at slow_cold, and the steps between carries of one
# kind grew with the code within 0.01%, the scatter that each code's own .ic start
# leaves.
set steps {63 64 95 96 111 112 119 120 123 124 125 126}

# Take both ends alone, lengthening the runs where the corner is slow
puts "coderange: codes 0 and 127"
set frequency(0) [start::frequency code0 $vdd $temp 0]
set frequency(127) [start::frequency code127 $vdd $temp 127]

# Run the other codes one after another, guessing each period from the linear law
# The law through the two ends put each period within 0.13% of the measured one
# (codes 64, 111 and 126 at typical in the CI run of commit eba6aa6), so each run
# is sized with a margin of 1% instead of the corner law's.
set margin 0.01
set slow [expr {1.0 / $frequency(0)}]
set fast [expr {1.0 / $frequency(127)}]
set guesses {}
foreach code $steps {
    if {$code != 127} {
        dict set guesses $code [expr {$slow + ($fast - $slow) * $code / 127.0}]
    }
}
puts "coderange: [dict size $guesses] more codes"
dict for {code value} [start::frequencies code $vdd $temp $guesses {} 1 $margin] {
    set frequency($code) $value
}

# Report each step
set largest 0.0
set codes [lsort -integer [array names frequency]]
foreach code $codes {
    if {$code > 0 && [info exists frequency([expr {$code - 1}])]} {
        set step [expr {100.0 * ($frequency($code) / $frequency([expr {$code - 1}]) - 1.0)}]
        puts [format "step_%d_pct = %.5f" $code $step]
        if {abs($step) > abs($largest)} {
            set largest $step
        }
    }
}

# Fit the period law T = a * (N - code) and find 20 MHz on it
set periods {}
foreach code $codes {
    lappend periods $code [expr {1.0 / $frequency($code)}]
}
lassign [measure::line $periods] intercept slope
set ends [expr {-$intercept / $slope}]
set code_20mhz [expr {(50e-9 - $intercept) / $slope}]

# Rerun the top step at a tenth of the tolerance for its numerical error
puts "coderange: codes 126 and 127 at reltol=$tight"
set tight [start::frequencies tight $vdd $temp [dict create 126 [dict get $guesses 126] 127 $fast] \
    [list ".option reltol=$tight"] 1 $margin]
set step_tight [expr {100.0 * ([dict get $tight 127] / [dict get $tight 126] - 1.0)}]
set step_top [expr {100.0 * ($frequency(127) / $frequency(126) - 1.0)}]

puts [format "fmin_mhz = %.6f" [expr {$frequency(0) * 1e-6}]]
puts [format "fmax_mhz = %.6f" [expr {$frequency(127) * 1e-6}]]
puts [format "step_max_pct = %.5f" [expr {abs($largest)}]]
puts [format "n_minus_127 = %.2f" [expr {$ends - 127}]]
puts [format "code_20mhz = %.2f" $code_20mhz]
puts [format "step_error_pct = %.5f" [expr {abs($step_tight - $step_top)}]]
