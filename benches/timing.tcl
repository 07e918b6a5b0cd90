#!/usr/bin/env tclsh
# Sequence timing from .ic starts

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts fgic.tcl]
foreach library {measure decks start} {
    source [file join $root benches lib $library.tcl]
}

set vdd [decks::environment SIGNOFF_VDD]
set temp [decks::environment SIGNOFF_TEMP]
set half [expr {$vdd / 2.0}]
set halves {a b}
set nodes {fg vb ramp dis prep ref}

# Save both halves' gates, ramps and sequence signals
proc vectors {} {
    set vectors {v(xdut.vb)}
    foreach side {a b} {
        lappend vectors v(xdut.xcomp$side.fg) v(xdut.ramp$side) v(xdut.dis$side) v(xdut.prep$side) v(xdut.ref$side)
    }
    return $vectors
}

# Run one code and return its waves in a dictionary keyed by half and node
proc waves {code} {
    global vdd temp
    puts "timing: code $code, 360 ns from .ic lines"
    set started [clock milliseconds]
    set list [start::run timing_code$code $vdd $temp $code [vectors]]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    set result [dict create seconds $seconds vb [lindex $list 0]]
    set index 1
    foreach side {a b} {
        foreach node {fg ramp dis prep ref} {
            dict set result $side $node [lindex $list $index]
            incr index
        }
    }
    return $result
}

# Measure one run: delays, margins and settling of every toggle in it
proc timings {waves} {
    global half vdd
    set vb [dict get $waves vb]
    set delays {}
    set margins {}
    set settles {}
    set gates {}
    set preparations {}
    foreach side {a b} other {b a} {
        set crossings [measure::crossings [measure::difference [dict get $waves $other fg] $vb] 0.0 rise]
        set prepared [measure::crossings [dict get $waves $side prep] $half rise]
        set toggles [measure::crossings [dict get $waves $side dis] $half rise]
        set openings [measure::crossings [dict get $waves $side ref] $half fall]
        set closing [measure::crossings [dict get $waves $side ref] [expr {0.9 * $vdd}] fall]
        foreach release [measure::releases [dict get $waves $side ramp] [dict get $waves $side dis] $half] {
            set start [dict get $release start]
            set dis [dict get $release dis]

            # Crossing of the active half, then the idle half's preparation before it
            set crossing [measure::last_before $crossings $start]
            if {$crossing eq ""} continue
            lappend delays [expr {$start - $crossing}]
            set ready [measure::last_before $prepared $crossing]
            if {$ready ne ""} {
                lappend margins [expr {$crossing - $ready}]
            }

            # Ramp and gate of the idle half as its refresh starts to open
            # Both are read where REF leaves 90% of the supply, before the
            # switch's own gate charge kicks the gate and, through C_R, the ramp.
            set opening [measure::last_before $openings $dis]
            if {$opening eq ""} continue
            set opening [measure::last_before $closing $opening]
            set ramp [measure::value_at [dict get $waves $side ramp] $opening]
            lappend settles [expr {$ramp - [dict get $release held]}]
            set gate [measure::value_at [measure::difference [dict get $waves $side fg] $vb] $opening]
            lappend gates $gate
            set toggle [measure::last_before $toggles $opening]
            if {$toggle ne ""} {
                lappend preparations [expr {$opening - $toggle}]
            }
        }
    }
    if {[llength $delays] == 0 || [llength $settles] == 0} {
        error "timing: no complete toggle in the run"
    }
    return [dict create delays $delays margins $margins settles $settles gates $gates preparations $preparations]
}

proc mean {values} {
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

proc largest {values} {
    return [tcl::mathfunc::max {*}[lmap value $values {expr {abs($value)}}]]
}

# Code 64 first, alone, so its wall time stands for one transient
set middle [waves 64]
set seconds [dict get $middle seconds]
set result [timings $middle]
puts "timing: [llength [dict get $result delays]] toggles at code 64"
set delay [mean [dict get $result delays]]
set preparation [mean [dict get $result preparations]]

# Codes 0 and 127 for the ramp's settling, 127 for the shortest half period
set settles [dict get $result settles]
set gates [dict get $result gates]
foreach code {0 127} {
    set result [timings [waves $code]]
    lappend settles {*}[dict get $result settles]
    lappend gates {*}[dict get $result gates]
    if {$code == 127} {
        if {[llength [dict get $result margins]] == 0} {
            error "timing: no preparation before a crossing at code 127"
        }
        set margin [tcl::mathfunc::min {*}[dict get $result margins]]
    }
}

puts [format "td_ns = %.4f" [expr {$delay * 1e9}]]
puts [format "tp_ns = %.4f" [expr {$preparation * 1e9}]]
puts [format "prep_margin_ns = %.4f" [expr {$margin * 1e9}]]
puts [format "ramp_settle_mv = %.5f" [expr {[largest $settles] * 1e3}]]
puts [format "fg_refresh_error_mv = %.4f" [expr {[largest $gates] * 1e3}]]
puts [format "sim_seconds = %.2f" $seconds]
