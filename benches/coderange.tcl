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
# The code law makes the steps largest at the top of the range, and the array's
# nonlinearity shows at the carries into bits 3 to 6.
set steps {7 8 15 16 31 32 63 64}
for {set code 111} {$code <= 127} {incr code} {
    lappend steps $code
}

# Take both ends alone, lengthening the runs where the corner is slow
puts "coderange: codes 0 and 127"
set frequency(0) [start::frequency code0 $vdd $temp 0]
set frequency(127) [start::frequency code127 $vdd $temp 127]

# Run the other codes one after another, guessing each period from the linear law
set slow [expr {1.0 / $frequency(0)}]
set fast [expr {1.0 / $frequency(127)}]
set guesses {}
foreach code $steps {
    if {$code != 127} {
        dict set guesses $code [expr {$slow + ($fast - $slow) * $code / 127.0}]
    }
}
puts "coderange: [dict size $guesses] more codes"
dict for {code value} [start::frequencies code $vdd $temp $guesses] {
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
    [list ".option reltol=$tight"]]
set step_tight [expr {100.0 * ([dict get $tight 127] / [dict get $tight 126] - 1.0)}]
set step_top [expr {100.0 * ($frequency(127) / $frequency(126) - 1.0)}]

puts [format "fmin_mhz = %.6f" [expr {$frequency(0) * 1e-6}]]
puts [format "fmax_mhz = %.6f" [expr {$frequency(127) * 1e-6}]]
puts [format "step_max_pct = %.5f" [expr {abs($largest)}]]
puts [format "n_minus_127 = %.2f" [expr {$ends - 127}]]
puts [format "code_20mhz = %.2f" $code_20mhz]
puts [format "step_error_pct = %.5f" [expr {abs($step_tight - $step_top)}]]
