#!/usr/bin/env tclsh
# Every code in stepped transients, from the floating-gate script's .ic lines

set here [file dirname [file normalize [info script]]]
foreach library {measure fgic decks start} {
    source [file join $here $library.tcl]
}

set vdd [decks::environment SIGNOFF_VDD]
set temp [decks::environment SIGNOFF_TEMP]
set start_ns 150

# Size the window from code 0, the slowest code
# A code change moves only the half-period in progress, so a window of 1.7 periods
# holds one clean period after the first edge that follows the change.
set slowest [expr {1.0 / [start::frequency code0 $vdd $temp 0]}]
set window_ns [expr {int(ceil(1.7 * $slowest * 1e9 / 5.0) * 5)}]
puts "coderange: window of $window_ns ns a code"

# Step each quarter of the range in a run of its own
# The four runs go at once, one ngspice process each. Each run after the first
# starts a few codes early, so that the step into its quarter lies within the run
# and VREF has settled from the .ic lines by then.
set early 4
set names {}
set decks {}
set firsts {}
for {set quarter 0} {$quarter < 4} {incr quarter} {
    set first [expr {max(0, 32 * $quarter - $early)}]
    set last [expr {32 * $quarter + 31}]
    set count [expr {$last - $first + 1}]

    # Drive each bit through its own driver, from a PWL of its value in each window
    set lines {}
    for {set bit 0} {$bit < 7} {incr bit} {
        set points {}
        set level [expr {(($first >> $bit) & 1) * $vdd}]
        lappend points 0 $level
        for {set index 1} {$index < $count} {incr index} {
            set next [expr {((($first + $index) >> $bit) & 1) * $vdd}]
            if {$next != $level} {
                set at [expr {$start_ns + $index * $window_ns}]
                lappend points ${at}n $level [expr {$at + 0.1}]n $next
                set level $next
            }
        }
        lappend lines "VB$bit b$bit 0 pwl([join $points])"
        lappend lines "XD$bit b$bit trim$bit vdd 0 driver"
    }
    set stop_ns [expr {$start_ns + $count * $window_ns}]
    lappend names range$quarter
    lappend firsts $first
    lappend decks [join [list [decks::preamble "Andolin code range, codes $first to $last" $vdd $temp] \
        "VDD vdd 0 {vdd}" \
        "VREFIN vrefin 0 {vref}" \
        "RREF vrefin vref 1k" \
        "VENIN enin 0 {vdd}" \
        "XEN enin en vdd 0 driver" \
        {*}$lines \
        "XDUT vdd 0 vref en trim0 trim1 trim2 trim3 trim4 trim5 trim6 clk andolin" \
        "CLOAD clk 0 50f" \
        {*}[start::initial_conditions $vdd $first [start::bias $vdd $temp $first]] \
        {*}$start::options \
        ".control" "save v(clk)" "tran 0.2n ${stop_ns}n 0 ${start::max_step_ns}n" \
        "wrdata range$quarter.txt v(clk)" ".endc"] \n]
}
decks::run_all $names $decks

# Join the quarters, taking each seam's step from the later run
set values {}
set seams {}
foreach name $names first $firsts {
    set extra [expr {$first > 0 ? $early : 0}]
    set wave [measure::read_wave [file join [decks::environment SIGNOFF_DIR] $name.txt]]
    set quarter [measure::code_frequencies $wave [expr {$vdd / 2.0}] [expr {$start_ns * 1e-9}] \
        [expr {$window_ns * 1e-9}] [expr {32 + $extra}]]
    if {$extra} {
        set below [lindex $quarter [expr {$extra - 1}]]
        set above [lindex $quarter $extra]
        set seam [expr {$first + $extra}]
        dict set seams $seam [expr {$above / $below}]
        puts [format "coderange: code %d gives %.6g Hz and %.6g Hz in two runs, %.3f%% apart" \
            [expr {$seam - 1}] [lindex $values end] $below [expr {100.0 * ($below / [lindex $values end] - 1.0)}]]
        set quarter [lrange $quarter $extra end]
    }
    lappend values {*}$quarter
}
foreach {name value} [measure::code_range $values $seams] {
    puts [format "%s = %.6g" $name $value]
}
