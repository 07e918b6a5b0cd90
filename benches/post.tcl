#!/usr/bin/env tclsh
# Whole-circuit figures from the waveforms a bench wrote

source [file join [file dirname [file normalize [info script]]] lib measure.tcl]

proc environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "post: $name is not set"
    }
    return $::env($name)
}

proc wave {name} {
    return [measure::read_wave [file join [environment SIGNOFF_DIR] $name]]
}

proc figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

# Print the figures of one bench
proc main {mode from periods} {
    set vdd [environment SIGNOFF_VDD]
    set half [expr {$vdd / 2.0}]
    puts "post: $mode from [format %.3g $from] s over $periods periods at VDD $vdd V"
    switch -- $mode {
        osc {
            set clock [wave clk.txt]
            set period [measure::period $clock $half $periods $from]
            set edges [measure::crossings $clock $half rise $from]
            lassign [measure::extremes $clock [lindex $edges 0] [lindex $edges $periods]] low high
            figure period_ns [expr {$period * 1e9}]
            figure freq_mhz [expr {1e-6 / $period}]
            figure swing_pct [expr {100.0 * ($high - $low) / $vdd}]
        }
        startup {
            set rises [measure::crossings [wave en.txt] $half rise 0.0]
            if {[llength $rises] == 0} {
                error "post: EN never rises"
            }
            set clock [wave clk.txt]
            set enable [lindex $rises 0]
            set edge [measure::first_edge $clock [expr {0.1 * $vdd}] [expr {0.9 * $vdd}] $enable]
            figure first_edge_us [expr {($edge - $enable) * 1e6}]

            # Restart after EN was low, if the bench drops it
            if {[llength $rises] > 1} {
                set enable [lindex $rises 1]
                if {$edge > $enable} {
                    error "post: no clock edge before EN rose again"
                }
                set edge [measure::first_edge $clock [expr {0.1 * $vdd}] [expr {0.9 * $vdd}] $enable]
                figure restart_edge_us [expr {($edge - $enable) * 1e6}]
            }
        }
        duty {
            figure duty_pct [measure::duty [wave clk.txt] $half $periods $from]
        }
        supply {
            set edges [measure::crossings [wave clk.txt] $half rise $from]
            if {[llength $edges] < $periods + 1} {
                error "post: [llength $edges] rising edges after $from, need [expr {$periods + 1}]"
            }
            set current [measure::average [wave idd.txt] [lindex $edges 0] [lindex $edges $periods]]
            figure idd_ua [expr {abs($current) * 1e6}]
        }
        headroom {
            set stop [expr {$from + $periods * 1e-9}]
            lassign [measure::ramp_droop [wave ramp.txt] $from $stop] peak droop
            figure ramp_peak_v $peak
            figure slope_droop_pct $droop
        }
        default {
            error "post: unknown mode $mode"
        }
    }
}

if {[llength $argv] != 3} {
    puts stderr "usage: post.tcl osc|startup|duty|supply|headroom FROM_SECONDS PERIODS_OR_NS"
    exit 2
}
if {[catch {main {*}$argv} message]} {
    puts stderr $message
    exit 1
}
