#!/usr/bin/env tclsh
# Trim search in Icarus through d_cosim around a stand-in oscillator

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches lib logic.tcl]
source [file join $root benches lib decks.tcl]

# Window of the short run, and the target of 20 MHz in counts
set cycles 100
set settle 8
set spread 1.5
set handle [open [file join $root benches trimcosim.sp] r]
set deck [read $handle]
close $handle
set step [logic::parameter $deck law_step]
set n [logic::parameter $deck law_n]
set period [logic::parameter $deck tester]
set target [expr {int(round([logic::counts 20e6 $cycles $period]))}]
puts "trimcosim: target $target counts over $cycles tester cycles of [expr {$period * 1e9}] ns"

# Compile the search into the folder that ngspice runs in
set sources [list {*}$logic::design [file join $root benches logic trimcosim.sv]]
logic::compile trimcosim $sources [list trimcosim.TARGET $target trimcosim.WINDOW $cycles trimcosim.SETTLE $settle]
set folder [logic::folder trimcosim]

# Run the deck
puts "trimcosim: running ngspice with the search in d_cosim"
set handle [open [file join $folder trimcosim.sp] w]
puts -nonewline $handle $deck
close $handle
set previous [pwd]
cd $folder
set status [catch {exec ngspice -b trimcosim.sp > trimcosim.log 2>@1} message]
cd $previous
set log [decks::check trimcosim $status $message]

# Compare the code and CLK with the law
set done [decks::value $log done_time]
set code [expr {int(round([decks::value $log final_code]))}]
set clock [expr {5.0 / [decks::value $log late_period]}]
set expected [logic::law $step $n $code]
lassign [logic::reachable $step $n $cycles $period $target $spread] low high
puts [format "done_us = %.3f" [expr {$done * 1e6}]]
puts "final_code = $code"
puts [format "clk_mhz = %.4f" [expr {$clock * 1e-6}]]
puts [format "clk_error_pct = %.4f" [expr {100.0 * ($clock - $expected) / $expected}]]
puts "trimcosim: codes $low to $high lie within $spread counts of the target"
if {$code < $low || $code > $high} {
    error "trimcosim: code $code lies outside $low to $high"
}
if {abs($clock - $expected) > 0.005 * $expected} {
    error "trimcosim: CLK at code $code is not the law's frequency"
}
puts "trimcosim: the search ran in d_cosim and left CLK at code $code"
