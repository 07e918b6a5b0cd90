# Waveform measurements
namespace eval measure {
    namespace export read_wave crossings period duty first_edge worst
}

# Read a wrdata file: time in the first column, the signal in the second
proc measure::read_wave {path} {
    if {![file exists $path]} {
        error "measure: no waveform file $path"
    }
    set wave {}
    set number 0
    set handle [open $path r]
    while {[gets $handle line] >= 0} {
        incr number
        set line [string trim $line]
        if {$line eq ""} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] < 2} {
            close $handle
            error "measure: $path line $number has no signal column: $line"
        }
        lassign $fields time value
        if {![string is double -strict $time] || ![string is double -strict $value]} {
            close $handle
            error "measure: $path line $number is not numeric: $line"
        }
        lappend wave $time $value
    }
    close $handle
    if {[llength $wave] < 4} {
        error "measure: $path holds fewer than two samples"
    }
    return $wave
}

# List the interpolated times where the signal crosses level on the given edge
proc measure::crossings {wave level edge {from 0.0}} {
    if {$edge ni {rise fall}} {
        error "measure: edge must be rise or fall, not $edge"
    }
    set times {}
    set previous_time {}
    foreach {time value} $wave {
        if {$previous_time ne "" && $time >= $from} {
            set rising [expr {$previous_value < $level && $value >= $level}]
            set falling [expr {$previous_value > $level && $value <= $level}]
            if {($edge eq "rise" && $rising) || ($edge eq "fall" && $falling)} {
                set share [expr {($level - $previous_value) / double($value - $previous_value)}]
                lappend times [expr {$previous_time + $share * ($time - $previous_time)}]
            }
        }
        set previous_time $time
        set previous_value $value
    }
    return $times
}

# Average the period over count whole periods of rising crossings after from
proc measure::period {wave level count {from 0.0}} {
    set edges [crossings $wave $level rise $from]
    if {[llength $edges] < $count + 1} {
        error "measure: [llength $edges] rising edges after $from, need [expr {$count + 1}] for $count periods"
    }
    set first [lindex $edges 0]
    set last [lindex $edges $count]
    return [expr {($last - $first) / double($count)}]
}

# Take the high share of count whole periods after from, in percent
proc measure::duty {wave level count {from 0.0}} {
    set rises [crossings $wave $level rise $from]
    if {[llength $rises] < $count + 1} {
        error "measure: [llength $rises] rising edges after $from, need [expr {$count + 1}] for $count periods"
    }
    set start [lindex $rises 0]
    set stop [lindex $rises $count]
    set falls [crossings $wave $level fall $start]
    set high 0.0
    for {set index 0} {$index < $count} {incr index} {
        set rise [lindex $rises $index]
        set next [lindex $rises [expr {$index + 1}]]
        set fall {}
        foreach candidate $falls {
            if {$candidate > $rise && $candidate < $next} {
                set fall $candidate
                break
            }
        }
        if {$fall eq ""} {
            error "measure: no falling edge between rises at $rise and $next"
        }
        set high [expr {$high + $fall - $rise}]
    }
    return [expr {100.0 * $high / ($stop - $start)}]
}

# Find the first rising edge after from that swings from below low to above high
proc measure::first_edge {wave low high {from 0.0}} {
    if {$low >= $high} {
        error "measure: the low level $low must lie below the high level $high"
    }
    set armed 0
    set previous_time {}
    foreach {time value} $wave {
        if {$time >= $from} {
            if {$armed && $previous_time ne "" && $previous_value < $high && $value >= $high} {
                set share [expr {($high - $previous_value) / double($value - $previous_value)}]
                return [expr {$previous_time + $share * ($time - $previous_time)}]
            }
            if {$value < $low} {
                set armed 1
            }
        }
        set previous_time $time
        set previous_value $value
    }
    error "measure: no full-swing rising edge from below $low to above $high after $from"
}

# Pick the value farthest from reference, returning it and its index
proc measure::worst {values reference} {
    if {[llength $values] == 0} {
        error "measure: no values to pick a worst from"
    }
    set best_index 0
    set best_distance -1.0
    set index 0
    foreach value $values {
        if {![string is double -strict $value]} {
            error "measure: $value is not a number"
        }
        set distance [expr {abs($value - $reference)}]
        if {$distance > $best_distance} {
            set best_distance $distance
            set best_index $index
        }
        incr index
    }
    return [list [lindex $values $best_index] $best_index]
}

# Take the time average of the signal between two times, by trapezoids
proc measure::average {wave start stop} {
    if {$stop <= $start} {
        error "measure: the window $start to $stop is empty"
    }
    set sum 0.0
    set previous_time {}
    foreach {time value} $wave {
        if {$previous_time ne ""} {
            set left [expr {max($previous_time, $start)}]
            set right [expr {min($time, $stop)}]
            if {$right > $left} {
                set slope [expr {($value - $previous_value) / double($time - $previous_time)}]
                set at_left [expr {$previous_value + $slope * ($left - $previous_time)}]
                set at_right [expr {$previous_value + $slope * ($right - $previous_time)}]
                set sum [expr {$sum + 0.5 * ($at_left + $at_right) * ($right - $left)}]
            }
        }
        set previous_time $time
        set previous_value $value
    }
    lassign [lrange $wave 0 0] first
    if {$first > $start || $previous_time < $stop} {
        error "measure: the wave spans $first to $previous_time, not the window $start to $stop"
    }
    return [expr {$sum / ($stop - $start)}]
}

# Return the lowest and highest value between two times
proc measure::extremes {wave start stop} {
    set low {}
    set high {}
    foreach {time value} $wave {
        if {$time < $start || $time > $stop} continue
        if {$low eq "" || $value < $low} {
            set low $value
        }
        if {$high eq "" || $value > $high} {
            set high $value
        }
    }
    if {$low eq ""} {
        error "measure: no samples between $start and $stop"
    }
    return [list $low $high]
}

# Interpolated value of the signal at a time
proc measure::value_at {wave at} {
    set previous_time {}
    foreach {time value} $wave {
        if {$time >= $at} {
            if {$previous_time eq ""} {
                return $value
            }
            set share [expr {($at - $previous_time) / double($time - $previous_time)}]
            return [expr {$previous_value + $share * ($value - $previous_value)}]
        }
        set previous_time $time
        set previous_value $value
    }
    error "measure: the wave ends before $at"
}

# Slope droop of the last ramp before stop, from its early slope to its slope near the peak
# Ramps are told apart by their fast discharge edges. Returns the peak and the droop in percent.
proc measure::ramp_droop {wave start stop} {
    lassign [extremes $wave $start $stop] low high
    set ends {}
    foreach time [crossings $wave [expr {0.5 * $high}] fall $start] {
        if {$time < $stop} {
            lappend ends $time
        }
    }
    if {[llength $ends] < 2} {
        error "measure: fewer than two ramps between $start and $stop"
    }

    # Take the last complete ramp, between the last two discharges
    set begin [lindex $ends end-1]
    set end [lindex $ends end]
    lassign [extremes $wave $begin $end] low peak
    set points {}
    foreach share {0.2 0.4 0.8 0.95} {
        set time [lindex [crossings $wave [expr {$share * $peak}] rise $begin] 0]
        if {$time eq "" || $time > $end} {
            error "measure: the ramp from $begin never reaches [expr {$share * 100}]% of its peak"
        }
        lappend points $time
    }
    lassign $points early_low early_high late_low late_high
    set early [expr {0.2 * $peak / ($early_high - $early_low)}]
    set late [expr {0.15 * $peak / ($late_high - $late_low)}]
    return [list $peak [expr {100.0 * (1.0 - $late / $early)}]]
}

# Least-squares straight line through x and y pairs, returning intercept and slope
proc measure::line {points} {
    set count [expr {[llength $points] / 2}]
    if {$count < 2 || [llength $points] % 2} {
        error "measure: a line needs two or more x and y pairs"
    }
    set sx 0.0
    set sy 0.0
    foreach {x y} $points {
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
    }
    set mx [expr {$sx / $count}]
    set my [expr {$sy / $count}]
    set sxx 0.0
    set sxy 0.0
    foreach {x y} $points {
        set sxx [expr {$sxx + ($x - $mx) ** 2}]
        set sxy [expr {$sxy + ($x - $mx) * ($y - $my)}]
    }
    if {$sxx == 0.0} {
        error "measure: every x is the same, so no line fits"
    }
    set slope [expr {$sxy / $sxx}]
    return [list [expr {$my - $slope * $mx}] $slope]
}

# Subtract two waves sampled on the same time points
proc measure::difference {first second} {
    if {[llength $first] != [llength $second]} {
        error "measure: the two waves have different lengths"
    }
    set result {}
    foreach {time value} $first {other reference} $second {
        if {$time != $other} {
            error "measure: the two waves are sampled at different times"
        }
        lappend result $time [expr {$value - $reference}]
    }
    return $result
}

# Last of a list of times before a time, or an empty string
proc measure::last_before {times at} {
    set found {}
    foreach time $times {
        if {$time < $at} {
            set found $time
        }
    }
    return $found
}

# Release instants of a ramp from the line through its early rise
# The held level is read where DIS falls through mid-supply, before the ramp
# cell's own buffer has turned the switch off. The line is fitted between 10 and
# 60 mV above it and followed back to the held level.
proc measure::releases {ramp dis level} {
    set result {}
    foreach falling [crossings $dis $level fall] {
        set held [value_at $ramp $falling]
        set points {}
        foreach {time value} $ramp {
            if {$time < $falling} continue
            set rise [expr {$value - $held}]
            if {$rise > 0.06 || $time > $falling + 10e-9} break
            if {$rise >= 0.01} {
                lappend points $time $value
            }
        }
        if {[llength $points] < 6} continue
        lassign [line $points] offset slope
        lappend result [dict create dis $falling held $held start [expr {($held - $offset) / $slope}]]
    }
    return $result
}

