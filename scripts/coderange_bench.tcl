#!/usr/bin/env tclsh
# Every code in one transient, from the floating-gate script's .ic lines at code 0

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

# Step the code from 0 to 127, each bit from its own source through a driver
set lines {}
for {set bit 0} {$bit < 7} {incr bit} {
    set width [expr {(1 << $bit) * $window_ns}]
    set delay [expr {$start_ns + $width}]
    lappend lines "VB$bit b$bit 0 pulse(0 {vdd} ${delay}n 100p 100p [expr {$width - 0.1}]n [expr {2 * $width}]n)"
    lappend lines "XD$bit b$bit trim$bit vdd 0 driver"
}
set stop_ns [expr {$start_ns + 128 * $window_ns}]
set deck [join [list [decks::preamble "Andolin code range" $vdd $temp] \
    "VDD vdd 0 {vdd}" \
    "VREFIN vrefin 0 {vref}" \
    "RREF vrefin vref 1k" \
    "VENIN enin 0 {vdd}" \
    "XEN enin en vdd 0 driver" \
    {*}$lines \
    "XDUT vdd 0 vref en trim0 trim1 trim2 trim3 trim4 trim5 trim6 clk andolin" \
    "CLOAD clk 0 50f" \
    {*}[start::initial_conditions $vdd 0 [start::bias $vdd $temp]] \
    ".control" "save v(clk)" "tran 0.2n ${stop_ns}n" "wrdata range.txt v(clk)" ".endc"] \n]
# Try trapezoidal integration with KLU first, for speed, then the configured gear and sparse
if {[catch {decks::run range [string map [list ".control" "[join $start::options \n]\n.control"] $deck]} message]} {
    if {![string match -nocase "*timestep too small*" $message]} {
        error $message
    }
    puts "coderange: stopped with a time step too small, run again with gear integration"
    decks::run range $deck
}

set values [measure::code_frequencies [measure::read_wave [file join [decks::environment SIGNOFF_DIR] range.txt]] \
    [expr {$vdd / 2.0}] [expr {$start_ns * 1e-9}] [expr {$window_ns * 1e-9}] 128]
foreach {name value} [measure::code_range $values] {
    puts [format "%s = %.6g" $name $value]
}
