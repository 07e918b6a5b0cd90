#!/usr/bin/env tclsh
# Trim search flow

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
if {[llength $argv] > 1} {
    puts stderr "usage: tclsh flow/run.tcl ?build folder?"
    exit 2
}
set work [file normalize [expr {[llength $argv] ? [lindex $argv 0] : [file join $root build flow]}]]

if {![info exists env(FLOW_HOME)] || ![file exists [file join $env(FLOW_HOME) Makefile]]} {
    puts stderr "flow: FLOW_HOME names no OpenROAD-flow-scripts tree"
    exit 1
}
set makefile [file join $env(FLOW_HOME) Makefile]

# Start from an empty build folder
file delete -force $work
file mkdir $work
set log [file join $work flow.log]
puts "flow: building in $work"

# Run each stage of the stock flow, then the platform's DRC
# The platform's make lvs fails as installed, so it is never run.
set variables [list DESIGN_CONFIG=[file join $here config.mk] WORK_HOME=$work NUM_CORES=2]
set total 0
cd $work
foreach stage {synth floorplan place cts route finish drc} {
    puts "flow: $stage"
    set start [clock milliseconds]
    set status [catch {exec make -f $makefile {*}$variables $stage >>& $log} message]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    set total [expr {$total + $seconds}]
    if {$status} {
        puts stderr "flow: $stage failed after [format %.0f $seconds] s, see $log"
        puts stderr [exec tail -n 30 $log]
        exit 1
    }
    puts [format "flow: %s took %.0f s" $stage $seconds]
}
puts [format "flow: finished in %.0f s" $total]
