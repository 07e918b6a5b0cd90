#!/usr/bin/env tclsh
# Project test runner

set here [file dirname [file normalize [info script]]]
set files [lsort [glob -nocomplain -directory $here *.test]]
if {[llength $files] == 0} {
    puts stderr "tests: no test files in $here"
    exit 1
}

set passed 0
set failed 0
set broken {}
foreach path $files {
    set name [file tail $path]
    puts "tests: running $name"
    set status [catch {exec [info nameofexecutable] $path 2>@1} output]
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        lappend broken $name
        continue
    }

    # Count a file that skipped a test as broken, since no test here may be skipped
    incr passed $pass
    incr failed $fail
    if {$skip > 0 || $total == 0} {
        lappend broken $name
    }
}

foreach name $broken {
    puts "tests: $name did not finish or skipped tests"
}
puts "$passed passed, $failed failed"
exit [expr {($failed > 0 || [llength $broken] > 0) ? 1 : 0}]
