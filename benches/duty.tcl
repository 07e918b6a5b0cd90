#!/usr/bin/env tclsh
# Duty cycle from the floating-gate script's .ic lines

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts fgic.tcl]
foreach library {measure decks start} {
    source [file join $root benches lib $library.tcl]
}

# Loosen the tolerance to reltol=1e-3, with gear integration as in the trim bench
# The first sample of each corner runs again at reltol=1e-4, and the duty row's
# 3% allows 0.15% of numerical error.
lappend start::options ".option method=gear reltol=1e-3"

set vdd [decks::environment SIGNOFF_VDD]
set temp [decks::environment SIGNOFF_TEMP]
set code 64

# Measure whole periods after the first, lengthening the run where it is short
proc duty {name {extra {}}} {
    global vdd temp code
    set clock [start::clock_run $name $vdd $temp $code $extra]
    set edges [measure::crossings $clock [expr {$vdd / 2.0}] rise]
    set from [expr {[lindex $edges 1] - 1e-12}]
    return [measure::duty $clock [expr {$vdd / 2.0}] $start::periods $from]
}

set value [duty duty]

# Rerun the first sample at a tenth of the tolerance for the numerical error
if {![regexp {_sample_(\d+)$} [decks::environment SIGNOFF_DIR] -> sample] || $sample == 1} {
    puts "duty: code $code at reltol=1e-4"
    puts [format "numerical_error_pct = %.4f" [expr {abs([duty tight [list ".option reltol=1e-4"]] - $value)}]]
}
puts [format "duty_pct = %.4f" $value]
