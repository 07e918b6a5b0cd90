# Shared test signals

# Build a trapezoid clock as a flat wave list
proc trapezoid {period high_time edge low high cycles {delay 0.0} {step 0.25e-9}} {
    set wave {}
    set stop [expr {$delay + $cycles * $period}]
    for {set time 0.0} {$time <= $stop + 1e-15} {set time [expr {$time + $step}]} {
        if {$time < $delay} {
            lappend wave $time $low
            continue
        }
        set phase [expr {fmod($time - $delay, $period)}]
        if {$phase < $edge} {
            set value [expr {$low + ($high - $low) * $phase / $edge}]
        } elseif {$phase < $high_time} {
            set value $high
        } elseif {$phase < $high_time + $edge} {
            set value [expr {$high - ($high - $low) * ($phase - $high_time) / $edge}]
        } else {
            set value $low
        }
        lappend wave $time $value
    }
    return $wave
}

# Write a flat wave list as a wrdata file
proc write_wave {path wave} {
    set handle [open $path w]
    foreach {time value} $wave {
        puts $handle [format " %.9e  %.9e" $time $value]
    }
    close $handle
}
