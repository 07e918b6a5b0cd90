# Tests of the waveform measurements
package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts measure.tcl]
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

# Stepped code: 16 MHz plus 50 kHz a code, 200 ns a code
proc stepped_law {code} {
    return [expr {16e6 + 0.05e6 * $code}]
}

test code-frequencies {each window gives its own code's frequency} -body {
    set wave [stepped_clock 100e-9 200e-9 128 stepped_law]
    set values [measure::code_frequencies $wave 0.6 100e-9 200e-9 128]
    set worst 0.0
    for {set code 0} {$code < 128} {incr code} {
        set error [expr {abs([lindex $values $code] / [stepped_law $code] - 1.0)}]
        set worst [expr {max($worst, $error)}]
    }
    list [llength $values] [expr {$worst < 1e-3}]
} -result {128 1}

test code-frequencies-tight {a window of 1.76 periods at the slowest code still has a clean period} -body {
    set wave [stepped_clock 100e-9 110e-9 128 stepped_law]
    set values [measure::code_frequencies $wave 0.6 100e-9 110e-9 128]
    set worst 0.0
    for {set code 0} {$code < 128} {incr code} {
        set worst [expr {max($worst, abs([lindex $values $code] / [stepped_law $code] - 1.0))}]
    }
    expr {$worst < 1e-3}
} -result 1

test code-frequencies-short {a window too short for a clean period fails} -body {
    set wave [stepped_clock 100e-9 60e-9 8 stepped_law]
    measure::code_frequencies $wave 0.6 100e-9 60e-9 8
} -returnCodes error -match glob -result {*holds no clean period}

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

# Code range of 16 MHz plus 50 kHz a code: 20 MHz at code 80, largest step 50 / 16000 = 0.3125%
test code-range-known {the stepped law gives its range, step and 20 MHz code} -body {
    set values {}
    for {set code 0} {$code < 128} {incr code} {
        lappend values [stepped_law $code]
    }
    set figures [measure::code_range $values]
    lmap name {fmin_mhz fmax_mhz step_max_pct code_20mhz} {format %.4f [dict get $figures $name]}
} -result {16.0000 22.3500 0.3125 80.0000}

# Falling from 16.05 to 16.00 MHz is -0.05 / 16.05 = -0.3115%, the least step
test code-range-reversed {a falling law gives the same extremes and a negative least step} -body {
    set values {}
    for {set code 127} {$code >= 0} {incr code -1} {
        lappend values [stepped_law $code]
    }
    set figures [measure::code_range $values]
    lmap name {fmin_mhz fmax_mhz step_min_pct} {format %.4f [dict get $figures $name]}
} -result {16.0000 22.3500 -0.3115}

# A seam at code 64 of 1.01 (1%) outweighs every step of the law, and one of 0.995 is the least
test code-range-seam {a seam's own ratio replaces the step across it} -body {
    set values {}
    for {set code 0} {$code < 128} {incr code} {
        lappend values [stepped_law $code]
    }
    set high [measure::code_range $values {64 1.01}]
    set low [measure::code_range $values {64 0.995}]
    list [format %.4f [dict get $high step_max_pct]] [format %.4f [dict get $low step_min_pct]] \
        [format %.4f [dict get $low step_max_pct]]
} -result {1.0000 -0.5000 0.5000}

cleanupTests
