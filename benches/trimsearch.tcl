#!/usr/bin/env tclsh
# Trim search in d_cosim around the Verilog-A model

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches lib logic.tcl]
source [file join $root benches lib decks.tcl]
source [file join $root scripts modelfit.tcl]

namespace eval search {
    variable corners {typical slow_cold fast_hot}

    # Trim point and the reference that the model sees
    variable vdd 1.2
    variable temp 27.0
    variable vref 0.4

    # Tester clock
    variable period 1e-6

    # Tester cycles between a new code and the first sample of its count
    # The Gray count reaches the search through gray_meta, gray_sync and edges, so
    # the first sample reads CLK three cycles back. Four cycles put that read one
    # cycle after the new code, which the model takes at once.
    variable settle 4

    # Cap on the time step
    # The counted CLK needs a time point in every half period, and nothing else in
    # the run needs more. A search at typical read the same seven counts with a cap
    # of 0.3 ns, at 28 times the time points.
    variable step 10e-9

    # Targets, as code positions: on a code or midway between two
    # Each corner takes its 20 MHz code, midway above it, and one target near
    # each end. Where 20 MHz itself lies near code 0, the low target moves to
    # mid-scale so that no case is run twice.
    variable positions {centre centre+0.5 low 125.5}

    variable cards [file join $root model cards]
}

proc search::fail {message} {
    puts stderr "trimsearch: $message"
    exit 1
}

# Read the options
foreach {key value} $argv {
    switch -- $key {
        -cards {set search::cards [file normalize $value]}
        default {search::fail "unknown option $key"}
    }
}
foreach tool {openvaf ngspice} {
    if {[auto_execok $tool] eq ""} {
        search::fail "$tool is not installed"
    }
}
set folder [logic::folder trimsearch]
set started [clock milliseconds]

# Read every corner's card, and refuse to run on fewer
set missing {}
foreach corner $search::corners {
    set path [file join $search::cards $corner.lib]
    if {![file exists $path]} {
        lappend missing $path
        continue
    }
    lassign [modelfit::read_parameters $path] name parameters
    dict set models $corner [dict create path $path name $name parameters $parameters]
    puts "trimsearch: $corner card $name from $path"
}
if {[llength $missing] > 0} {
    search::fail "no model card [join $missing {, }]"
}

# Compile the model into the run folder
puts "trimsearch: compiling model/andolin.va"
if {[catch {exec openvaf [file join $root model andolin.va] -o [file join $folder andolin.osdi] 2>@1} message]} {
    search::fail "OpenVAF failed: $message"
}

# Deck of one search
# CLK carries no load. With r_out of 1 kOhm, 20 fF would add a time constant of
# 20 ps at every edge, and the time step would follow it.
proc search::deck {card name stop} {
    variable vdd
    variable temp
    variable vref
    variable period
    variable step
    set half [expr {$period / 2.0}]
    return [join [list \
        "Trim search in d_cosim around the model, $name" \
        ".include [dict get $card path]" \
        ".temp $temp" \
        "" \
        "* Supply, reference, and EN raised after the operating point" \
        "VDD vdd 0 $vdd" \
        "VREF vref 0 $vref" \
        "VEN en 0 PWL(0 0 200n 0 200.1n $vdd)" \
        "" \
        "* Tester clock, reset released on a falling edge, and start over one rising edge" \
        "VCLOCK clock 0 PULSE(0 $vdd 0 1n 1n [expr {$half - 1e-9}] $period)" \
        "VRESET reset 0 PWL(0 $vdd [expr {2.5 * $period}] $vdd [expr {2.5 * $period + 1e-9}] 0)" \
        "VSTART start 0 PWL(0 0 [expr {3.5 * $period}] 0 [expr {3.5 * $period + 1e-9}] $vdd\
            [expr {4.5 * $period}] $vdd [expr {4.5 * $period + 1e-9}] 0)" \
        "" \
        "* Trim search, with its bridges" \
        "* The input bridge has one threshold, because Icarus takes both 0 to X and X to 1" \
        "* as rising edges, so a level between two thresholds would count every edge twice." \
        "ABRIDGEIN \[clock reset start clk\] \[clock_d reset_d start_d clk_d\] into_logic" \
        ".model into_logic adc_bridge in_low=[expr {$vdd / 2}] in_high=[expr {$vdd / 2}] rise_delay=10p fall_delay=10p" \
        "ASEARCH \[clock_d reset_d start_d clk_d\] \[done_d t6_d t5_d t4_d t3_d t2_d t1_d t0_d\] trim_search" \
        ".model trim_search d_cosim simulation=\"ivlng\" sim_args=\[\"$name.vvp\"\]" \
        "ABRIDGEOUT \[done_d t6_d t5_d t4_d t3_d t2_d t1_d t0_d\] \[done t6 t5 t4 t3 t2 t1 t0\] out_of_logic" \
        ".model out_of_logic dac_bridge out_low=0 out_high=$vdd t_rise=0.2n t_fall=0.2n" \
        "" \
        "* Oscillator" \
        "NOSC vdd 0 vref en t0 t1 t2 t3 t4 t5 t6 clk [dict get $card name]" \
        "" \
        ".control" \
        "pre_set num_threads=1" \
        "pre_osdi andolin.osdi" \
        "save v(done) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6)" \
        "stop when v(done) > [expr {$vdd / 2}]" \
        "tran $step $stop 0 $step" \
        "let end_time = time\[length(time) - 1\]" \
        "let done_level = v(done)\[length(time) - 1\]" \
        "let code = (v(t0) + 2 * v(t1) + 4 * v(t2) + 8 * v(t3) + 16 * v(t4) + 32 * v(t5) + 64 * v(t6)) / $vdd" \
        "let final_code = code\[length(code) - 1\]" \
        "print end_time" \
        "print done_level" \
        "print final_code" \
        "rusage all" \
        ".endc"] \n]
}

# Run the cases
set cases 0
set failures 0
set nearest 0
set points 0
set iterations 0
set misses {}
set rows [list [format "%-10s %-20s %7s %7s %7s %6s %5s %8s %7s" \
    corner target counts cycles MHz final best done_us points]]
foreach corner $search::corners {
    set card [dict get $models $corner]
    set frequencies {}
    for {set code 0} {$code < 128} {incr code} {
        lappend frequencies [modelfit::frequency [dict get $card parameters] $code $search::vdd $search::temp $search::vref]
    }
    set step [logic::smallest_step $frequencies]
    set centre [logic::nearest $frequencies 20e6]
    set shortest [expr {0.5 / [lindex $frequencies end]}]
    if {$shortest < 1.5 * $search::step} {
        search::fail "$corner: the half period of [format %.2f [expr {$shortest * 1e9}]] ns at code 127\
            holds too few steps of [expr {$search::step * 1e9}] ns"
    }
    puts [format "trimsearch: %s: 20 MHz nearest code %d, smallest step %.3f%%, %.3f to %.3f MHz" \
        $corner $centre [expr {100.0 * $step}] [expr {[lindex $frequencies 0] * 1e-6}] \
        [expr {[lindex $frequencies end] * 1e-6}]]

    set low [expr {$centre < 10 ? 64 : 2}]
    foreach position $search::positions {
        set position [expr [string map [list centre $centre low $low] $position]]
        if {$position == int($position)} {
            set label "on code [expr {int($position)}]"
        } else {
            set label "between [expr {int($position)}] and [expr {int($position) + 1}]"
        }
        incr cases
        set name [format case%02d $cases]

        # Size the window by count, and find the best code for the target as given
        set frequency [logic::position_frequency $frequencies $position]
        set cycles [logic::window $step $frequency $search::period]
        set target [expr {int(round([logic::counts $frequency $cycles $search::period]))}]
        set best [logic::nearest $frequencies [expr {$target / ($cycles * $search::period)}]]

        # Compile the search for this case, and run it for nine windows after start and two cycles more
        logic::compile $name [list {*}$logic::design [file join $root benches logic trimcosim.sv]] \
            [list trimcosim.TARGET $target trimcosim.WINDOW $cycles trimcosim.SETTLE $search::settle]
        set stop [expr {(5 + 9 * ($cycles + $search::settle + 1) + 2) * $search::period}]
        puts "trimsearch: running $name, $corner, $label, up to [format %.1f [expr {$stop * 1e6}]] us"
        set log [decks::run $name [search::deck $card $name $stop]]
        set effort [decks::effort $log]
        incr points [dict get $effort points]
        incr iterations [dict get $effort iterations]

        # Judge the final code
        # The run stops at the first time point past the middle of done's rise
        set done ""
        if {[decks::value $log done_level] > $search::vdd / 2.0} {
            set done [decks::value $log end_time]
        }
        set final [decks::value $log final_code]
        if {abs($final - round($final)) > 0.01} {
            search::fail "$name ended with trim between codes, at [format %.3f $final]"
        }
        set final [expr {int(round($final))}]
        if {$done eq ""} {
            incr failures
            lappend misses "$corner, $label, target $target: done never rose"
            set shown never
        } else {
            set shown [format %.1f [expr {$done * 1e6}]]
            if {abs($final - $best) > 1} {
                incr failures
                lappend misses "$corner, $label, target $target: final code $final, best $best"
            } elseif {$final == $best} {
                incr nearest
            }
        }
        lappend rows [format "%-10s %-20s %7d %7d %7.3f %6d %5d %8s %7d" $corner $label $target $cycles \
            [expr {$frequency * 1e-6}] $final $best $shown [dict get $effort points]]
    }
}

# Print the cases, the misses and the figures
puts [join $rows \n]
foreach miss $misses {
    puts "trimsearch: miss, $miss"
}
set wall [expr {([clock milliseconds] - $started) / 1000.0}]
puts "trimsearch: $cases runs, $points time points, $iterations Newton iterations, [format %.1f $wall] s of wall time"
puts "cases = $cases"
puts "nearest_codes = $nearest"
puts "time_points = $points"
puts "failures = $failures"
