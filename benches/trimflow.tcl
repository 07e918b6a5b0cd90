#!/usr/bin/env tclsh
# Trim search flow bench

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches lib logic.tcl]
source [file join $root benches lib flowreport.tcl]

proc slurp {path} {
    if {![file exists $path]} {
        error "trimflow: missing $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

if {![info exists env(FLOW_HOME)]} {
    error "trimflow: FLOW_HOME is not set"
}
set folder [logic::folder trimflow]
set work [file join $folder flow]
set base [file join ihp-sg13g2 trimsearch base]
set results [file join $work results $base]
set reports [file join $work reports $base]
set logs [file join $work logs $base]

# Run the stock flow in its own folder
puts "trimflow: running the flow in $work"
set start [clock milliseconds]
if {[catch {exec [info nameofexecutable] [file join $root flow run.tcl] $work >@stdout 2>@stderr} message]} {
    error "trimflow: the flow failed: $message"
}
set seconds [expr {([clock milliseconds] - $start) / 1000.0}]

# Time the final database at one corner after the other
set liberty [file join $env(FLOW_HOME) platforms ihp-sg13g2 lib]
set libraries [dict create \
    slow [file join $liberty sg13g2_stdcell_slow_1p08V_125C.lib] \
    fast [file join $liberty sg13g2_stdcell_fast_1p32V_m40C.lib]]
set env(TRIMFLOW_ODB) [file join $results 6_final.odb]
set env(TRIMFLOW_SPEF) [file join $results 6_final.spef]
set env(TRIMFLOW_SDC) [file join $root flow constraint.sdc]
foreach name {TRIMFLOW_ODB TRIMFLOW_SPEF} {
    if {![file exists $env($name)]} {
        error "trimflow: the flow left no [file tail $env($name)]"
    }
}
set setup {}
set hold {}
foreach corner {slow fast} {
    puts "trimflow: timing the $corner corner with a 5% derate"
    set env(TRIMFLOW_CORNER) $corner
    set env(TRIMFLOW_LIBERTY) [dict get $libraries $corner]
    set log [file join $folder timing_$corner.log]
    if {[catch {exec openroad -exit -no_init -threads 1 [file join $root benches lib flowtiming.tcl] > $log 2>@1} message]} {
        puts [exec tail -n 20 $log]
        error "trimflow: timing failed at $corner, see $log"
    }
    set text [slurp $log]
    if {![regexp -line "^corner = $corner\$" $text]} {
        error "trimflow: the timing log at $corner names no corner or another one"
    }
    lappend setup [flowreport::figure $text setup_slack_ns]
    lappend hold [flowreport::figure $text hold_slack_ns]
    set cells [flowreport::figure $text placed_cells]
    puts [format "trimflow: %s setup slack %.3f ns, hold slack %.3f ns, Gray bus slack %.3f ns on %d bits" \
        $corner [lindex $setup end] [lindex $hold end] \
        [flowreport::figure $text gray_bus_slack_ns] [flowreport::figure $text gray_bus_bits]]
}

# Count the router's violations and the final DRC markers
set router [flowreport::router [slurp [file join $logs 5_2_route.log]] [slurp [file join $reports 5_route_drc.rpt]]]
set drc [flowreport::drc [slurp [file join $reports 6_drc.lyrdb]] [slurp [file join $reports 6_drc_count.rpt]]]
puts "trimflow: router violations $router, DRC markers [dict get $drc markers]"
dict for {rule count} [dict get $drc rules] {
    puts "trimflow: DRC markers of rule $rule: $count"
}
puts "trimflow: [dict get $drc density] markers of the chip's density rules are counted apart"

puts [format "setup_slack_ns = %.4f" [tcl::mathfunc::min {*}$setup]]
puts [format "hold_slack_ns = %.4f" [tcl::mathfunc::min {*}$hold]]
puts "route_violations = [expr {$router + [dict get $drc markers]}]"
puts "router_violations = $router"
puts "drc_markers = [dict get $drc markers]"
puts "density_markers = [dict get $drc density]"
puts [format "cells = %d" $cells]
puts [format "flow_seconds = %.0f" $seconds]
