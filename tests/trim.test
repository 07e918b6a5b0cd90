# Tests of the production trim search
package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts trim.tcl]

# Made-up laws of frequency against code
proc hyperbolic {code} {
    # 20 MHz falls exactly at code 73 with N = 339, as the plan's code law
    return [expr {20e6 * (339 - 73) / double(339 - $code)}]
}
proc linear {code} {
    return [expr {14e6 + 0.09e6 * $code}]
}
proc counted {law code} {
    global calls
    lappend calls $code
    return [$law $code]
}
proc failing {bad code} {
    global calls
    lappend calls $code
    if {$code == $bad} {
        error "ngspice stopped"
    }
    return [linear $code]
}

test known-best {the hyperbolic law finds code 73} -body {
    trim::search hyperbolic 20e6
} -result 73 -output {*} -match glob

test between-upper {target 20.00 MHz between 19.94 (66) and 20.03 (67): 67 is nearer} -body {
    trim::search linear 20.0e6
} -result 67 -match glob -output {*}

test between-lower {target 19.97 MHz between 19.94 (66) and 20.03 (67): 66 is nearer} -body {
    trim::search linear 19.97e6
} -result 66 -match glob -output {*}

test below-range {a target below code 0 gives code 0} -body {
    trim::search linear 10e6
} -result 0 -match glob -output {*}

test above-range {a target above code 127 gives code 127} -body {
    trim::search linear 30e6
} -result 127 -match glob -output {*}

test measurements-bounded {at most nine measurements, each code once} -body {
    set calls {}
    trim::search {counted hyperbolic} 20e6
    list [expr {[llength $calls] <= 9}] [expr {[llength [lsort -unique $calls]] == [llength $calls]}]
} -result {1 1} -match glob -output {*}

test failed-measurement {a failed measurement stops the search with an error} -body {
    set calls {}
    trim::search {failing 96} 20e6
} -returnCodes error -match glob -result {trim: measurement of code 96 failed, search stopped: ngspice stopped} -output {*}

test failed-stops {no code is measured after the failure} -body {
    set calls {}
    catch {trim::search {failing 96} 20e6}
    set calls
} -result {64 96} -match glob -output {*}

test garbled-measurement {a measurement that is no number fails} -body {
    trim::search {apply {{code} {return "nan"}}} 20e6
} -returnCodes error -match glob -result {trim: measurement of code 64 gave no frequency*} -output {*}

# Period law of the design: 50 ns at code 73 (20 MHz), 0.15 ns less for each code up
proc period_law {code} {
    return [expr {1.0 / (50e-9 + 0.15e-9 * (73 - $code))}]
}
proc period_failing {bad code} {
    global calls
    lappend calls $code
    if {$code == $bad} {
        error "ngspice stopped"
    }
    return [period_law $code]
}

test predict-known {the linear period law finds code 73 in three measurements} -body {
    set calls {}
    list [trim::predict {counted period_law} 20e6] [lsort -integer $calls]
} -result {73 {32 73 96}} -match glob -output {*}

# Code 73.45 is 0.45 codes from 73, more than the decided 0.4, so 74 is measured
# too; 1 / 49.9325 ns = 20.027 MHz lies nearer 73 (20.000) than 74 (20.060)
test predict-undecided-lower {a target 0.45 codes above 73 measures 74 and keeps 73} -body {
    set calls {}
    list [trim::predict {counted period_law} [expr {1.0 / (50e-9 - 0.15e-9 * 0.45)}]] [lsort -integer $calls]
} -result {73 {32 73 74 96}} -match glob -output {*}

# Code 73.55 rounds to 74, 0.45 codes away, so 73 is measured too and 74 kept
test predict-undecided-upper {a target 0.55 codes above 73 measures 73 and keeps 74} -body {
    set calls {}
    list [trim::predict {counted period_law} [expr {1.0 / (50e-9 - 0.15e-9 * 0.55)}]] [lsort -integer $calls]
} -result {74 {32 73 74 96}} -match glob -output {*}

# A law whose step at the target is 1.4 times the anchors' mean: the prediction
# for 20 MHz is 73 + 0.3 / 1.4 of a mean step off, so one neighbour decides it
proc bent_law {code} {
    set step [expr {$code < 73 ? 0.15e-9 : 0.21e-9}]
    return [expr {1.0 / (50e-9 - $step * ($code - 73))}]
}
test predict-bent {a law bent at the target still gives the nearest code} -body {
    set best 0
    set target [expr {1.0 / (50e-9 - 0.21e-9 * 0.6)}]
    foreach code {73 74} {
        if {abs([bent_law $code] - $target) < abs([bent_law $best] - $target)} {
            set best $code
        }
    }
    expr {[trim::predict bent_law $target] == $best}
} -result 1 -match glob -output {*}

# Code 73.3 is 1 / 49.955 ns = 20.018 MHz, nearer 73 (20.000) than 74 (20.060)
test predict-between-lower {a target three tenths above code 73 gives 73} -body {
    trim::predict period_law [expr {1.0 / (50e-9 - 0.15e-9 * 0.3)}]
} -result 73 -match glob -output {*}

# Code 73.7 is 1 / 49.895 ns = 20.042 MHz, nearer 74 (20.060) than 73 (20.000)
test predict-between-upper {a target seven tenths above code 73 gives 74} -body {
    trim::predict period_law [expr {1.0 / (50e-9 - 0.15e-9 * 0.7)}]
} -result 74 -match glob -output {*}

# With frequency linear in code the period law predicts code 71.2 for 20 MHz,
# 4.5 codes above the true 66.7, so the search falls back and still finds 67
test predict-miss {a prediction that misses by more than two codes falls back} -body {
    set calls {}
    set code [trim::predict {counted linear} 20e6]
    list $code [expr {[llength $calls] > 4}] [expr {[llength [lsort -unique $calls]] == [llength $calls]}]
} -result {67 1 1} -match glob -output {*fell back*}

test predict-ends {targets beyond either end give code 0 and code 127} -body {
    list [trim::predict period_law 10e6] [trim::predict period_law 40e6]
} -result {0 127} -match glob -output {*}

test predict-failed {a failed measurement stops the predictive search with an error} -body {
    set calls {}
    trim::predict {period_failing 73} 20e6
} -returnCodes error -match glob -result {trim: measurement of code 73 failed, search stopped: ngspice stopped} -output {*}

test predict-failed-stops {no code is measured after the failure} -body {
    set calls {}
    catch {trim::predict {period_failing 96} 20e6}
    set calls
} -result {32 96} -match glob -output {*}

cleanupTests
