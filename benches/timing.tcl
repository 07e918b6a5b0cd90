#!/usr/bin/env tclsh
# Sequence timing from .ic starts

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts fgic.tcl]
foreach library {measure decks start toggles} {
    source [file join $root benches lib $library.tcl]
}

set vdd [decks::environment SIGNOFF_VDD]
set temp [decks::environment SIGNOFF_TEMP]

# Run one code and return its sorted waves and the run's wall time
proc waves {code} {
    global vdd temp
    puts "timing: code $code, 360 ns from .ic lines"
    set started [clock milliseconds]
    set list [start::run timing_code$code $vdd $temp $code [toggles::vectors]]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    set result [toggles::sort $list]
    dict set result seconds $seconds
    return $result
}

proc largest {values} {
    return [tcl::mathfunc::max {*}[lmap value $values {expr {abs($value)}}]]
}

# Code 64 first, alone, so its wall time stands for one transient
set middle [waves 64]
set seconds [dict get $middle seconds]

# Count the transient's effort: Newton iterations, time points and MOS devices
set folder [decks::environment SIGNOFF_DIR]
set handle [open [file join $folder timing_code64.log] r]
set effort [decks::effort [read $handle]]
close $handle
set handle [open [file join $folder timing_code64.sp] r]
set deck [read $handle]
close $handle
set devices [decks::mos_count [list [decks::environment SIGNOFF_NETLIST] \
    [file join $root cells andolin.spice] [file join $root benches fixture.spice]] $deck]
set result [toggles::measure $middle $vdd]
puts "timing: [llength [dict get $result delays]] toggles at code 64"
set delay [toggles::mean [dict get $result delays]]
set references [lmap key {vref_opens vref_crosses vb_errors} {toggles::mean [dict get $result $key]}]
set preparation [toggles::mean [dict get $result preparations]]

# Codes 0 and 127 for the ramp's settling, 127 for the shortest half period
set settles [dict get $result settles]
set gates [dict get $result gates]
foreach code {0 127} {
    set result [toggles::measure [waves $code] $vdd]
    lappend settles {*}[dict get $result settles]
    lappend gates {*}[dict get $result gates]
    if {$code == 127} {
        if {[llength [dict get $result margins]] == 0} {
            error "timing: no preparation before a crossing at code 127"
        }
        set margin [tcl::mathfunc::min {*}[dict get $result margins]]
    }
}

puts [format "td_ns = %.4f" [expr {$delay * 1e9}]]
puts [format "tp_ns = %.4f" [expr {$preparation * 1e9}]]
puts [format "prep_margin_ns = %.4f" [expr {$margin * 1e9}]]
puts [format "ramp_settle_mv = %.5f" [expr {[largest $settles] * 1e3}]]
puts [format "fg_refresh_error_mv = %.4f" [expr {[largest $gates] * 1e3}]]
lassign $references vref_open vref_cross vb_error
puts [format "vref_open_error_mv = %.4f" [expr {$vref_open * 1e3}]]
puts [format "vref_cross_error_mv = %.4f" [expr {$vref_cross * 1e3}]]
puts [format "vb_error_mv = %.4f" [expr {$vb_error * 1e3}]]
puts [format "sim_seconds = %.2f" $seconds]
puts [format "sim_iterations = %d" [dict get $effort iterations]]
puts [format "sim_timepoints = %d" [dict get $effort points]]
puts [format "sim_mos = %d" $devices]
puts [format "sim_mos_iterations_m = %.3f" [expr {$devices * [dict get $effort iterations] * 1e-6}]]
