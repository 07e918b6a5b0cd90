#!/usr/bin/env tclsh
# Production trim on the transistors, then the trimmed frequency over supply and temperature

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts fgic.tcl]
source [file join $root scripts trim.tcl]
foreach library {measure decks start} {
    source [file join $root benches lib $library.tcl]
}

# Target of the one-point trim at 1.2 V and 27 C
# The trim aims above or below 20 MHz by the centring offset of the typical
# temperature curve, so that the resistor's curvature splits evenly about 20 MHz.
set centring_pct 0.0
set target [expr {20e6 * (1.0 + $centring_pct / 100.0)}]

# Measure one code, once
proc frequency {vdd temp code} {
    global frequency_cache
    set key "$vdd $temp $code"
    if {![info exists frequency_cache($key)]} {
        set frequency_cache($key) [start::frequency "osc_[start::tag $vdd $temp]_code$code" $vdd $temp $code]
    }
    return $frequency_cache($key)
}

# Trim at 1.2 V and 27 C
puts "trim: corner [decks::environment SIGNOFF_CORNER], target [format %.6g $target] Hz"
set code [trim::predict {frequency 1.2 27} $target]
puts "code = $code"

# Measure the trimmed frequency over supply and temperature
set errors {}
foreach vdd {1.08 1.2 1.32} {
    foreach temp {-40 27 125} {
        set value [frequency $vdd $temp $code]
        puts [format "f_%s_mhz = %.6f" [start::tag $vdd $temp] [expr {$value * 1e-6}]]
        lappend errors [expr {100.0 * ($value / 20e6 - 1.0)}]
    }
}
lassign [measure::worst $errors 0.0] worst

# Rerun the trim point at a tenth of the tolerance for the numerical error
# Only the first sample of a corner does this, since the error does not depend on
# the mismatch draw.
if {![regexp {_sample_(\d+)$} [decks::environment SIGNOFF_DIR] -> sample] || $sample == 1} {
    puts "trim: code $code at 1.2 V and 27 C at reltol=1e-5"
    set tight [start::frequency tight 1.2 27 $code [list ".option reltol=1e-5"]]
    puts [format "numerical_error_pct = %.5f" [expr {100.0 * abs([frequency 1.2 27 $code] / $tight - 1.0)}]]
}
puts [format "freq_error_pct = %.4f" [expr {abs($worst)}]]
puts [format "freq_error_signed_pct = %.4f" $worst]
