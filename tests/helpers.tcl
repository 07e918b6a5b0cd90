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

# Build a clock whose every half-period follows the code in force when it starts
proc stepped_clock {start window count law {edge 0.1e-9}} {
    set time 0.0
    set level 0.0
    set wave [list 0.0 0.0]
    set stop [expr {$start + $window * $count}]
    while {$time < $stop} {
        if {$time < $start} {
            set code 0
        } else {
            set code [expr {min($count - 1, int(($time - $start) / $window))}]
        }
        set half [expr {0.5 / [{*}$law $code]}]
        set time [expr {$time + $half}]
        lappend wave $time $level
        set level [expr {1.2 - $level}]
        lappend wave [expr {$time + $edge}] $level
    }
    return $wave
}
