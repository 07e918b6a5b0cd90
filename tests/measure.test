# Tests of the waveform measurements
package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. benches lib measure.tcl]
source [file join $here helpers.tcl]

# Period of a 20 MHz clock
test period-known {50 ns clock measures 50 ns, not 25 or 100} -body {
    set wave [trapezoid 50e-9 25e-9 1e-9 0.0 1.2 8]
    format %.3f [expr {[measure::period $wave 0.6 5 10e-9] * 1e9}]
} -result 50.000

test period-delayed {the from time skips the edges before it} -body {
    set wave [trapezoid 40e-9 20e-9 1e-9 0.0 1.2 10 30e-9]
    format %.3f [expr {[measure::period $wave 0.6 5 100e-9] * 1e9}]
} -result 40.000

test period-short {too few edges for the count is an error} -body {
    set wave [trapezoid 50e-9 25e-9 1e-9 0.0 1.2 3]
    measure::period $wave 0.6 5
} -returnCodes error -match glob -result {*need 6 for 5 periods*}

# Duty cycle, which a swapped edge turns from 30 into 70
test duty-known {30% high clock measures 30%} -body {
    set wave [trapezoid 50e-9 15e-9 1e-9 0.0 1.2 8]
    format %.2f [measure::duty $wave 0.6 5 5e-9]
} -result 30.00

test duty-inverted {the complement of a 30% clock measures 70%} -body {
    set wave {}
    foreach {time value} [trapezoid 50e-9 15e-9 1e-9 0.0 1.2 8] {
        lappend wave $time [expr {1.2 - $value}]
    }
    format %.2f [measure::duty $wave 0.6 5 5e-9]
} -result 70.00

# First full-swing edge
test first-edge-skips-partial {a pulse that reaches only 0.7 V does not count} -body {
    set wave {0 0 100e-9 0 101e-9 0.7 110e-9 0.7 111e-9 0 300e-9 0 302e-9 1.2 400e-9 1.2}
    format %.3f [expr {[measure::first_edge $wave 0.12 1.08] * 1e9}]
} -result 301.800

test first-edge-falling {a falling edge is not a rising one} -body {
    set wave {0 1.2 100e-9 1.2 102e-9 0 200e-9 0 201e-9 1.2 300e-9 1.2}
    format %.3f [expr {[measure::first_edge $wave 0.12 1.08] * 1e9}]
} -result 200.900

test first-edge-none {a signal that never swings fully is an error} -body {
    measure::first_edge {0 0 1e-9 0.5 2e-9 0} 0.12 1.08
} -returnCodes error -match glob -result {*no full-swing rising edge*}

# Worst of a list, in both orders
test worst-order-one {the farthest value wins whatever its sign} -body {
    measure::worst {1.0 -3.0 2.0} 0.0
} -result {-3.0 1}

test worst-order-two {the same values in the other order} -body {
    measure::worst {2.0 -3.0 1.0} 0.0
} -result {-3.0 1}

test worst-unequal-a {larger positive deviation first} -body {
    measure::worst {20.5 19.8} 20.0
} -result {20.5 0}

test worst-unequal-b {larger negative deviation first} -body {
    measure::worst {19.4 20.5} 20.0
} -result {19.4 0}

test worst-empty {an empty list is an error} -body {
    measure::worst {} 0
} -returnCodes error -match glob -result {*no values*}

# Bad inputs
test read-missing {a missing waveform file is an error} -body {
    measure::read_wave [file join $here cases no_such_wave.txt]
} -returnCodes error -match glob -result {*no waveform file*}

test read-garbled {a garbled number is an error} -body {
    measure::read_wave [file join $here cases wave_garbled.txt]
} -returnCodes error -match glob -result {*line 2 is not numeric*}

test read-one-column {a file with no signal column is an error} -body {
    measure::read_wave [file join $here cases wave_one_column.txt]
} -returnCodes error -match glob -result {*no signal column*}

test read-round-trip {a written wave reads back with its period} -body {
    set path [file join [temporaryDirectory] measure_round_trip.txt]
    write_wave $path [trapezoid 50e-9 25e-9 1e-9 0.0 1.2 8]
    set wave [measure::read_wave $path]
    file delete $path
    format %.3f [expr {[measure::period $wave 0.6 5 10e-9] * 1e9}]
} -result 50.000

# Averages and extremes
test average-known {a 30% clock from 0 to 1.2 V averages 0.36 V over whole periods} -body {
    set wave [trapezoid 50e-9 15e-9 1e-9 0.0 1.2 8]
    format %.4f [measure::average $wave 50e-9 300e-9]
} -result 0.3600

test average-outside {a window beyond the wave is an error} -body {
    measure::average {0 1 1e-9 1} 0 2e-9
} -returnCodes error -match glob -result {*not the window*}

test extremes-known {a 0.1 to 1.1 V clock gives its rails} -body {
    lmap value [measure::extremes [trapezoid 50e-9 25e-9 1e-9 0.1 1.1 4] 0 200e-9] {format %.2f $value}
} -result {0.10 1.10}

# Ramps of 40 ns to 0.5 V, reset for 10 ns
proc ramps {bend} {
    set wave {}
    for {set cycle 0} {$cycle < 3} {incr cycle} {
        set base [expr {$cycle * 50e-9}]
        for {set step 0} {$step <= 40} {incr step} {
            set share [expr {$step / 40.0}]
            # The slope falls by the bend over the last quarter
            set value [expr {$share <= 0.75 ? 0.5 * $share : 0.375 + 0.5 * ($share - 0.75) * (1.0 - $bend)}]
            lappend wave [expr {$base + $step * 1e-9}] $value
        }
        lappend wave [expr {$base + 41e-9}] 0.0 [expr {$base + 49.9e-9}] 0.0
    }
    return $wave
}

test ramp-droop-none {a straight ramp shows no droop} -body {
    lassign [measure::ramp_droop [ramps 0.0] 0 150e-9] peak droop
    list [format %.3f $peak] [format %.1f $droop]
} -result {0.500 0.0}

test ramp-droop-known {a slope that falls 20% near the top shows 20%} -body {
    lassign [measure::ramp_droop [ramps 0.2] 0 150e-9] peak droop
    list [format %.3f $peak] [format %.1f $droop]
} -result {0.475 20.0}

test value-at {interpolation between samples} -body {
    measure::value_at {0 0 1e-9 1.0} 0.25e-9
} -result 0.25

# Period law of the plan, T = 0.09 ns * (339 - code): N = 339, 50 ns at code -216.6
test line-known {the period law gives back its slope and its end code} -body {
    set points {}
    foreach code {0 8 64 126 127} {
        lappend points $code [expr {0.09e-9 * (339 - $code)}]
    }
    lassign [measure::line $points] intercept slope
    list [format %.4f [expr {$slope * 1e9}]] [format %.2f [expr {-$intercept / $slope}]]
} -result {-0.0900 339.00}

test line-order {the same points in another order give the same line} -body {
    lassign [measure::line {3 7.0 0 1.0 1 3.5}] first_intercept first_slope
    lassign [measure::line {1 3.5 3 7.0 0 1.0}] second_intercept second_slope
    lmap value [list $first_intercept $first_slope $second_intercept $second_slope] {format %.4f $value}
} -result {1.2143 1.9643 1.2143 1.9643}

test line-one-point {one point is an error} -body {
    measure::line {1 2}
} -returnCodes error -match glob -result {*two or more*}

test line-garbled {an odd list is an error} -body {
    measure::line {1 2 3}
} -returnCodes error -match glob -result {*two or more*}

test line-vertical {equal x values are an error} -body {
    measure::line {2 1 2 3}
} -returnCodes error -match glob -result {*no line fits}

# Ramp held at 2 mV, DIS falling at 10 ns, rising at 20 mV/ns from 10.5 ns
proc held_ramp {} {
    set ramp {}
    set dis {}
    for {set step 0} {$step <= 300} {incr step} {
        set time [expr {$step * 0.1e-9}]
        set value [expr {$time < 10.5e-9 ? 0.002 : 0.002 + 20e6 * ($time - 10.5e-9)}]
        lappend ramp $time $value
        lappend dis $time [expr {$time < 10e-9 ? 1.2 : ($time < 10.1e-9 ? 1.2 * (10.1e-9 - $time) / 0.1e-9 : 0.0)}]
    }
    return [list $ramp $dis]
}

test releases-known {the line through the early rise starts at 10.5 ns from the held 2 mV} -body {
    lassign [held_ramp] ramp dis
    set release [lindex [measure::releases $ramp $dis 0.6] 0]
    list [format %.3f [expr {[dict get $release start] * 1e9}]] [format %.4f [dict get $release held]] \
        [format %.2f [expr {[dict get $release dis] * 1e9}]]
} -result {10.500 0.0020 10.05}

test releases-none {a ramp that never rises gives no release} -body {
    lassign [held_ramp] ramp dis
    set flat {}
    foreach {time value} $ramp {
        lappend flat $time 0.002
    }
    measure::releases $flat $dis 0.6
} -result {}

test difference-known {two waves subtract point by point} -body {
    measure::difference {0 1.0 1 3.0} {0 0.5 1 1.0}
} -result {0 0.5 1 2.0}

test difference-garbled {waves of different lengths are an error} -body {
    measure::difference {0 1.0 1 3.0} {0 0.5}
} -returnCodes error -match glob -result {*different lengths}

test last-before {the last time before the instant, in any order of the instants} -body {
    list [measure::last_before {1 2 3 4} 3.5] [measure::last_before {1 2 3 4} 0.5]
} -result {3 {}}

cleanupTests
