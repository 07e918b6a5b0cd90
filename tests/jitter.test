# Tests of the jitter estimator
package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. benches lib jitter.tcl]
set cases [file join $here cases]

# Write a single-pole spectrum S0 / sqrt(1 + (f/fp)^2), 50 points a decade
proc single_pole {path density pole low high} {
    set handle [open $path w]
    set steps [expr {int(round(50 * log10($high / $low)))}]
    for {set index 0} {$index <= $steps} {incr index} {
        set frequency [expr {$low * pow(10.0, $index / 50.0)}]
        set value [expr {$density / sqrt(1.0 + pow($frequency / $pole, 2))}]
        puts $handle [format " %.9e  %.9e" $frequency $value]
    }
    close $handle
}

# kT/C from ngspice's own .noise of 10 kOhm and 1 pF at 27 C
# sqrt(1.380649e-23 * 300.15 / 1e-12) = 64.37 uV
test ktc-ngspice {10 kOhm and 1 pF integrate to sqrt(kT/C) within 1%} -body {
    set folder [file join [temporaryDirectory] jitter_rc]
    file delete -force $folder
    file mkdir $folder
    file copy [file join $cases rc_noise.sp] $folder
    set previous [pwd]
    cd $folder
    set status [catch {exec ngspice -b rc_noise.sp 2>@1} output]
    cd $previous
    set spectrum [jitter::read_spectrum [file join $folder rc_noise.txt]]
    file delete -force $folder
    set measured [jitter::rms $spectrum 1e3 1e10]
    set expected [jitter::ktc 1e-12 300.15]
    list [format %.2f [expr {$expected * 1e6}]] [expr {abs($measured / $expected - 1.0) < 0.01}]
} -result {64.37 1}

# Single pole: integral of S0^2 / (1 + (f/fp)^2) from fl to fh = S0^2 fp (atan(fh/fp) - atan(fl/fp))
# S0 = 10 nV/rtHz, fp = 10 MHz: 1e-16 * 1e7 * (pi/2 - 1e-4) = 1.5707e-9, rms 39.63 uV
test single-pole {a known single-pole spectrum integrates to 39.63 uV within 0.5%} -body {
    set path [file join [temporaryDirectory] single_pole.txt]
    single_pole $path 10e-9 10e6 1e3 1e10
    set volts [jitter::rms [jitter::read_spectrum $path] 1e3 1e10]
    file delete $path
    list [format %.1f [expr {$volts * 1e6}]] [expr {abs($volts / 39.632e-6 - 1.0) < 0.005}]
} -result {39.6 1}

test double-pole {doubling the pole gives sqrt(2) more} -body {
    set path [file join [temporaryDirectory] single_pole.txt]
    single_pole $path 10e-9 10e6 1e3 1e10
    set one [jitter::rms [jitter::read_spectrum $path] 1e3 1e10]
    single_pole $path 10e-9 20e6 1e3 1e10
    set two [jitter::rms [jitter::read_spectrum $path] 1e3 1e10]
    file delete $path
    format %.3f [expr {$two / $one}]
} -result 1.414

# White current noise on a capacitor: var = S T / (2 C^2)
# 1 pA/rtHz for 25 ns on 2 pF: sqrt(1e-24 * 25e-9 / 2) / 2e-12 = 55.9 uV
test white-current {white current noise integrated over a window} -body {
    set path [file join [temporaryDirectory] white.txt]
    set handle [open $path w]
    for {set index 0} {$index <= 600} {incr index} {
        puts $handle [format " %.9e  %.9e" [expr {1e3 * pow(10.0, $index / 60.0)}] 1e-12]
    }
    close $handle
    set volts [jitter::integrated_current [jitter::read_spectrum $path] 2e-12 25e-9 1e3 1e13]
    file delete $path
    expr {abs($volts / 55.9e-6 - 1.0) < 0.01}
} -result 1

# sqrt(1.380649e-23 * 233.15 * 4.5e-12) / 1.45e-12 = 1.2036e-16 / 1.45e-12 = 83.0 uV
test refresh-term {sqrt(kT CT) / C_R for 4.5 pF and 1.45 pF at 233 K} -body {
    format %.1f [expr {[jitter::refresh 4.5e-12 1.45e-12 233.15] * 1e6}]
} -result 83.0

test combine-two-crossings {one term of 1 mV on 1 mV/ns gives sqrt(2) ns} -body {
    format %.4f [expr {[lindex [jitter::combine {comparator 1e-3 1e6}] 0] * 1e9}]
} -result 1.4142

test combine-bad-slope {a zero slope fails} -body {
    jitter::combine {ramp 1e-4 0}
} -returnCodes error -match glob -result {jitter: term ramp needs*}

test read-missing {a missing .noise output fails} -body {
    jitter::read_spectrum [file join $cases no_such_noise.txt]
} -returnCodes error -match glob -result {jitter: no noise output*}

test read-garbled {a garbled .noise output fails} -body {
    jitter::read_spectrum [file join $cases noise_garbled.txt]
} -returnCodes error -match glob -result {*line 3 is not a frequency and a density*}

test read-falling {frequencies that do not rise fail} -body {
    jitter::read_spectrum [file join $cases noise_falling.txt]
} -returnCodes error -match glob -result {*line 3 does not rise in frequency}

test band-outside {a band outside the spectrum fails} -body {
    set path [file join [temporaryDirectory] single_pole.txt]
    single_pole $path 10e-9 10e6 1e3 1e9
    set spectrum [jitter::read_spectrum $path]
    file delete $path
    jitter::rms $spectrum 1e3 1e10
} -returnCodes error -match glob -result {*not the band*}

cleanupTests
