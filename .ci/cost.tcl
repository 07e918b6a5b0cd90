#!/usr/bin/env tclsh
# Core-minutes of each bench in sign-off run folders
#
# Every simulation runs on one thread, so its wall time stands for its CPU time.
# A simulation's start is the time its command line or deck was written and its
# end the last write of its log, both to the second.

proc fail {message} {
    puts stderr "cost: $message"
    exit 1
}

# Sum the simulations of one run folder
proc run_seconds {folder} {
    set seconds 0
    set count 0
    foreach log [glob -nocomplain -directory $folder *.log] {
        set name [file rootname $log]
        if {[file tail $name] eq "command"} continue
        if {[file exists $name.log.cmd]} {
            set start [file mtime $name.log.cmd]
        } elseif {[file exists $name.sp]} {
            set start [file mtime $name.sp]
        } else {
            continue
        }
        incr seconds [expr {max(0, [file mtime $log] - $start)}]
        incr count
    }
    return [list $seconds $count]
}

# Time a bench that runs no simulation from its command's own log
# The trim search's flow and its reset test leave no ngspice logs, so their
# command's wall time is counted, and the flow's two threads make its CPU time
# up to twice that.
proc command_seconds {folder} {
    set log [file join $folder command.log]
    if {![file exists $log] || ![file exists $log.cmd]} {
        return {0 0}
    }
    return [list [expr {max(0, [file mtime $log] - [file mtime $log.cmd])}] 1]
}

if {[llength $argv] == 0} {
    fail "usage: cost.tcl RUN_FOLDER ..."
}

set total 0
foreach top $argv {
    set spec [file join $top spec]
    if {![file isdirectory $spec]} {
        fail "$top holds no spec folder, so the run left no simulations to count"
    }
    puts [format "%-16s %-14s %5s %6s %8s" config bench runs logs core-min]
    foreach bench [lsort [glob -nocomplain -type d -directory $spec *]] {
        set seconds 0
        set logs 0
        set runs [glob -nocomplain -type d -directory $bench *]
        foreach run $runs {
            lassign [run_seconds $run] run_seconds count
            incr seconds $run_seconds
            incr logs $count
        }
        set kind ""
        if {$logs == 0} {
            foreach run $runs {
                lassign [command_seconds $run] run_seconds count
                incr seconds $run_seconds
                incr logs $count
            }
            if {$logs == 0} {
                fail "[file tail $bench] in $top has no simulation logs and no command log"
            }
            set kind " (command wall time, no simulation logs)"
        }
        puts [format "%-16s %-14s %5d %6d %8.1f%s" [file tail $top] [file tail $bench] \
            [llength $runs] $logs [expr {$seconds / 60.0}] $kind]
        incr total $seconds
    }
}
puts [format "cost: simulations %.0f core-minutes" [expr {$total / 60.0}]]
