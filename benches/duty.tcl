#!/usr/bin/env tclsh
# Duty cycle from the floating-gate script's .ic lines

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts fgic.tcl]
foreach library {measure decks start} {
    source [file join $root benches lib $library.tcl]
}

# Loosen the tolerance to fit the CI time, worth about 0.2% of duty cycle
lappend start::options ".option reltol=1e-3"

set vdd [decks::environment SIGNOFF_VDD]
set temp [decks::environment SIGNOFF_TEMP]
set code 64

# Measure over five whole periods after the first, lengthening the run where it is short
set clock [start::clock_run duty $vdd $temp $code]
set edges [measure::crossings $clock [expr {$vdd / 2.0}] rise]
set from [expr {[lindex $edges 1] - 1e-12}]
puts [format "duty_pct = %.4f" [measure::duty $clock [expr {$vdd / 2.0}] $start::periods $from]]
