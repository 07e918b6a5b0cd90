# Period jitter estimate from .noise
namespace eval jitter {
    variable boltzmann 1.380649e-23
}

# Read a wrdata noise spectrum: frequency, then density in units per root hertz
proc jitter::read_spectrum {path} {
    if {![file exists $path]} {
        error "jitter: no noise output $path"
    }
    set spectrum {}
    set number 0
    set previous -1.0
    set handle [open $path r]
    while {[gets $handle line] >= 0} {
        incr number
        set line [string trim $line]
        if {$line eq ""} continue
        set fields [regexp -all -inline {\S+} $line]
        lassign $fields frequency density
        if {[llength $fields] < 2 || ![string is double -strict $frequency] || ![string is double -strict $density]} {
            close $handle
            error "jitter: $path line $number is not a frequency and a density: $line"
        }
        if {$frequency <= $previous} {
            close $handle
            error "jitter: $path line $number does not rise in frequency"
        }
        if {$density < 0 || $density != $density} {
            close $handle
            error "jitter: $path line $number has a density that is negative or not a number"
        }
        set previous $frequency
        lappend spectrum $frequency $density
    }
    close $handle
    if {[llength $spectrum] < 20} {
        error "jitter: $path holds fewer than ten points"
    }
    return $spectrum
}

# Integrate density squared over the band, trapezoids in log frequency
proc jitter::rms {spectrum low high} {
    set first [lindex $spectrum 0]
    set last [lindex $spectrum end-1]
    if {$first > $low * 1.0001 || $last < $high * 0.9999} {
        error "jitter: the spectrum spans $first to $last Hz, not the band $low to $high Hz"
    }
    set sum 0.0
    set previous {}
    foreach {frequency density} $spectrum {
        if {$frequency < $low * 0.9999 || $frequency > $high * 1.0001} continue
        set value [expr {$density * $density * $frequency}]
        if {$previous ne ""} {
            set sum [expr {$sum + 0.5 * ($value + $previous_value) * log($frequency / $previous)}]
        }
        set previous $frequency
        set previous_value $value
    }
    return [expr {sqrt($sum)}]
}

# Voltage on a capacitor from current noise integrated over a window
# var(V) = (1/C^2) * integral of S_i(f) * (sin(pi f T) / (pi f))^2 df
proc jitter::integrated_current {spectrum capacitance window low high} {
    set sum 0.0
    set previous {}
    set pi [expr {acos(-1.0)}]
    foreach {frequency density} $spectrum {
        if {$frequency < $low * 0.9999 || $frequency > $high * 1.0001} continue
        set argument [expr {$pi * $frequency * $window}]
        set gain [expr {sin($argument) / ($pi * $frequency)}]
        set value [expr {$density * $density * $gain * $gain * $frequency}]
        if {$previous ne ""} {
            set sum [expr {$sum + 0.5 * ($value + $previous_value) * log($frequency / $previous)}]
        }
        set previous $frequency
        set previous_value $value
    }
    return [expr {sqrt($sum) / $capacitance}]
}

# Sampled kT/C noise
proc jitter::ktc {capacitance kelvin} {
    variable boltzmann
    return [expr {sqrt($boltzmann * $kelvin / $capacitance)}]
}

# Refresh noise of the floating gate seen at the ramp: sqrt(kT * CT) / C_R
proc jitter::refresh {total ramp_coupling kelvin} {
    variable boltzmann
    return [expr {sqrt($boltzmann * $kelvin * $total) / $ramp_coupling}]
}

# Combine per-crossing terms, each a voltage over its own slope, into period jitter
# Two independent crossings set each period.
proc jitter::combine {terms} {
    set sum 0.0
    set report {}
    foreach {name volts slope} $terms {
        if {![string is double -strict $volts] || ![string is double -strict $slope] || $slope <= 0} {
            error "jitter: term $name needs a voltage and a positive slope, not $volts and $slope"
        }
        set seconds [expr {$volts / $slope}]
        set sum [expr {$sum + $seconds * $seconds}]
        lappend report $name $volts $seconds
    }
    return [list [expr {sqrt(2.0 * $sum)}] $report]
}
