# Tests of the whole-circuit figures
package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here helpers.tcl]
set post [file join $here .. benches post.tcl]

# Run post.tcl on waves written to a fresh folder
proc run_post {waves arguments} {
    set folder [file join [temporaryDirectory] post_case]
    file delete -force $folder
    file mkdir $folder
    foreach {name wave} $waves {
        write_wave [file join $folder $name] $wave
    }
    set ::env(SIGNOFF_DIR) $folder
    set ::env(SIGNOFF_VDD) 1.2
    set status [catch {exec [info nameofexecutable] $::post {*}$arguments 2>@1} output]
    file delete -force $folder
    return [list $status [lsearch -all -inline -regexp [split $output \n] {^\w+ = }]]
}

test osc-known {a 20 MHz clock gives 20 MHz and full swing} -body {
    run_post [list clk.txt [trapezoid 50e-9 25e-9 0.5e-9 0.0 1.2 10]] {osc 20e-9 5}
} -result {0 {{period_ns = 50} {freq_mhz = 20} {swing_pct = 100}}}

test osc-half-swing {a clock from 0.3 to 0.9 V gives 50% swing} -body {
    lindex [run_post [list clk.txt [trapezoid 40e-9 20e-9 0.5e-9 0.3 0.9 10]] {osc 20e-9 5}] 1 2
} -result {swing_pct = 50}

# EN crosses 0.6 V at 100 ns; the clock crosses 90% (1.08 V) at 1.0999 + 0.9 * 0.0002 = 1.10008 us
test startup-known {EN at 100 ns and the first full edge at 1.10008 us give 1.00008 us} -body {
    set enable {0 0 99.9e-9 0 100.1e-9 1.2 2e-6 1.2}
    set clock {0 0 1.0999e-6 0 1.1001e-6 1.2 1.2e-6 1.2 1.21e-6 0 2e-6 0}
    run_post [list en.txt $enable clk.txt $clock] {startup 0 1}
} -result {0 {{first_edge_us = 1.00008}}}

# EN rises again at 1.6 us and the clock crosses 1.08 V again at 2.0999 + 0.9 * 0.0002 us
test startup-restart {a second EN rise gives its own first edge} -body {
    set enable {0 0 99.9e-9 0 100.1e-9 1.2 1.5e-6 1.2 1.5002e-6 0 1.5999e-6 0 1.6001e-6 1.2 3e-6 1.2}
    set clock {0 0 1.0999e-6 0 1.1001e-6 1.2 1.2e-6 1.2 1.21e-6 0 2.0999e-6 0 2.1001e-6 1.2 3e-6 1.2}
    run_post [list en.txt $enable clk.txt $clock] {startup 0 1}
} -result {0 {{first_edge_us = 1.00008} {restart_edge_us = 0.50008}}}

test duty-known {a 40% clock gives 40%} -body {
    run_post [list clk.txt [trapezoid 50e-9 20e-9 0.5e-9 0.0 1.2 10]] {duty 20e-9 5}
} -result {0 {{duty_pct = 40}}}

test supply-known {a current of -300 uA gives 300 uA} -body {
    set current {0 -300e-6 1e-6 -300e-6}
    run_post [list clk.txt [trapezoid 50e-9 25e-9 0.5e-9 0.0 1.2 10] idd.txt $current] {supply 20e-9 5}
} -result {0 {{idd_ua = 300}}}

test missing-wave {a missing waveform fails} -body {
    lindex [run_post {} {osc 0 5}] 0
} -result 1

test too-short {too few periods fails} -body {
    lindex [run_post [list clk.txt [trapezoid 50e-9 25e-9 0.5e-9 0.0 1.2 3]] {osc 0 5}] 0
} -result 1

cleanupTests
