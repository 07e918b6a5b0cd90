#!/usr/bin/env tclsh
# Own checks of rules LU.b and wide-metal spacing

namespace eval rules {
    variable here [file dirname [file normalize [info script]]]

    # Rule table: name, check and its arguments in um
    # Metal1 is 8/0, Metal2 to Metal5 are 10, 30, 50 and 67/0, TopMetal2 is 134/0.
    variable table {
        LU.b       latchup {20}
        M1.wide    spacing {8 0 0.3 0.22 1}
        M1.wide10  spacing {8 0 10 0.6 10}
        M2.wide    spacing {10 0 0.39 0.24 1}
        M2.wide10  spacing {10 0 10 0.6 10}
        M3.wide    spacing {30 0 0.39 0.24 1}
        M3.wide10  spacing {30 0 10 0.6 10}
        M4.wide    spacing {50 0 0.39 0.24 1}
        M4.wide10  spacing {50 0 10 0.6 10}
        M5.wide    spacing {67 0 0.39 0.24 1}
        M5.wide10  spacing {67 0 10 0.6 10}
        TM2.wide   spacing {134 0 5 5 50}
    }
}

# Run one check and return its violation count
proc rules::measure {gds check arguments} {
    variable here
    if {![info exists ::env(PYTHON_EXE)]} {
        error "rules: PYTHON_EXE is not set, so the klayout module can't be found"
    }
    set output [exec $::env(PYTHON_EXE) [file join $here rules.py] $check $gds {*}$arguments 2>@1]
    set count ""
    set violations {}
    foreach line [split $output \n] {
        switch -regexp -matchvar match -- $line {
            {^count (\d+)$} { set count [lindex $match 1] }
            {^violation (.*)$} { lappend violations [lindex $match 1] }
            {^(nplus|ties|lines) } {}
            {^$} {}
            default { error "rules: unparsed line from $check: $line" }
        }
    }
    if {$count eq ""} {
        error "rules: $check gave no count"
    }
    if {$count != [llength $violations]} {
        error "rules: $check counted $count but listed [llength $violations]"
    }
    return [list $count $violations]
}

# Check a GDS against every rule and return the total of violations
proc rules::check {gds} {
    variable table
    if {![file exists $gds]} {
        error "rules: no GDS $gds"
    }
    set total 0
    foreach {name check arguments} $table {
        lassign [measure $gds $check $arguments] count violations
        puts [format "rules: %-10s %d" $name $count]
        foreach violation [lrange $violations 0 9] {
            puts "rules:   $violation"
        }
        incr total $count
    }
    return $total
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: rules.tcl GDS"
        exit 2
    }
    if {[catch {rules::check [lindex $argv 0]} total]} {
        puts stderr $total
        exit 1
    }
    puts "rules: $total violations"
    exit [expr {$total > 0}]
}
