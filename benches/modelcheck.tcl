#!/usr/bin/env tclsh
# Verilog-A model against its law, outside CI

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts modelfit.tcl]
source [file join $root benches lib measure.tcl]

namespace eval check {
    # Largest model error against the law, in percent
    variable bar_pct 0.01

    # Points of the short runs: code, supply and temperature
    variable points {
        {0 1.2 27} {64 1.2 27} {127 1.2 27} {64 1.08 125} {64 1.32 -40}
    }

    # Time step caps
    # ngspice takes the cap as its step here, and the interpolated crossings then
    # read the period within about 2e-7 at 50 ps and 1.4e-6 at 200 ps.
    variable step 50e-12
    variable sweep_step 200e-12

    variable vref 0.4
    variable folder {}
    variable card {}
    variable failures 0
}

proc check::fail {message} {
    variable failures
    puts "modelcheck: FAIL $message"
    incr failures
}

# Run one deck in the run folder and return its log
proc check::run {name text} {
    variable folder
    set handle [open [file join $folder $name.sp] w]
    puts $handle $text
    puts $handle ".end"
    close $handle
    set previous [pwd]
    cd $folder
    set status [catch {exec ngspice -b $name.sp > $name.log 2>@1} message]
    cd $previous
    set handle [open [file join $folder $name.log] r]
    set log [read $handle]
    close $handle
    foreach line [split $log \n] {
        if {[regexp -nocase {^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|no such device|unknown model} $line]} {
            error "modelcheck: ngspice failed in $name: [string trim $line]"
        }
    }
    if {$status} {
        error "modelcheck: ngspice exited with an error in $name: $message"
    }
    return $log
}

# Sources and the model instance
# EN rises at 10 ns, since the model's phase node has its operating point only
# with EN low.
proc check::circuit {title code vdd temp model {enable {}}} {
    variable vref
    variable folder
    if {$enable eq ""} {
        set enable "pwl(0 0 10n 0 10.1n $vdd)"
    }
    set lines [list $title]
    if {$model ne "bare"} {
        lappend lines ".include [file join $folder parameters.lib]"
    } else {
        set model andolin_bare
        lappend lines ".model andolin_bare andolin"
    }
    lappend lines ".temp $temp" "vdd vdd 0 $vdd" "vrefsrc vrefsrc 0 $vref" "rref vrefsrc vref 1k" \
        "ven ensrc 0 $enable" "ren ensrc en 1k"
    for {set bit 0} {$bit < 7} {incr bit} {
        lappend lines "vt$bit t$bit 0 [expr {($code >> $bit) & 1 ? $vdd : 0}]"
    }
    lappend lines "n1 vdd 0 vref en t0 t1 t2 t3 t4 t5 t6 clk $model" "cload clk 0 50f"
    return [join $lines \n]
}

# Frequency over count periods after from, by interpolated crossings
proc check::frequency {path vdd count from} {
    set wave [measure::read_wave $path]
    return [expr {1.0 / [measure::period $wave [expr {$vdd / 2.0}] $count $from]}]
}

proc check::compare {label model law} {
    variable bar_pct
    set error [expr {100.0 * ($model / $law - 1.0)}]
    puts [format "modelcheck: %s: model %.6f MHz, law %.6f MHz, %+.5f%%" $label \
        [expr {$model * 1e-6}] [expr {$law * 1e-6}] $error]
    if {abs($error) > $bar_pct} {
        fail "$label is [format %.5f $error]% from the law against $bar_pct%"
    }
}

# Read the options
set options [dict create -out [file join $root build model] -parameters {}]
foreach {key value} $argv {
    if {![dict exists $options $key]} {
        puts stderr "modelcheck: unknown option $key"
        exit 1
    }
    dict set options $key $value
}
set check::folder [file normalize [dict get $options -out]]
file mkdir $check::folder
foreach tool {openvaf ngspice} {
    if {[auto_execok $tool] eq ""} {
        puts stderr "modelcheck: $tool is not installed"
        exit 1
    }
}

# Compile the model
puts "modelcheck: compiling model/andolin.va"
if {[catch {exec openvaf [file join $root model andolin.va] -o [file join $check::folder andolin.osdi] 2>@1} message]} {
    puts stderr "modelcheck: OpenVAF failed: $message"
    exit 1
}
set handle [open [file join $check::folder .spiceinit] w]
puts $handle "set num_threads=1\nosdi andolin.osdi"
close $handle

# Take the parameter set, or the defaults
if {[dict get $options -parameters] ne ""} {
    lassign [modelfit::read_parameters [dict get $options -parameters]] check::card parameters
    file copy -force [dict get $options -parameters] [file join $check::folder parameters.lib]
    puts "modelcheck: parameters from [dict get $options -parameters]"
} else {
    set check::card andolin_defaults
    set parameters $modelfit::defaults
    modelfit::write_parameters [file join $check::folder parameters.lib] $check::card $parameters \
        "the defaults in scripts/modelfit.tcl"
}

# Short runs at a few codes, supplies and temperatures
# Each runs 3 us and measures 40 periods from 200 ns.
set points [lmap point $check::points {concat $point card}]
lappend points {64 1.2 27 bare}
foreach point $points {
    lassign $point code vdd temp model
    set label [format "code %d at %g V and %g C" $code $vdd $temp]
    set tag [string map {. p - m} "code${code}_${vdd}v_${temp}c_$model"]
    if {$model eq "bare"} {
        set label "$label, the model's own defaults"
        set law [modelfit::frequency $modelfit::defaults $code $vdd $temp $check::vref]
    } else {
        set model $check::card
        set law [modelfit::frequency $parameters $code $vdd $temp $check::vref]
    }
    puts "modelcheck: running $label"
    if {[catch {
        check::run $tag "[check::circuit "Andolin model, $label" $code $vdd $temp $model]
.control
tran $check::step 3u 0 $check::step
wrdata $tag.txt v(clk)
.endc"
        check::frequency [file join $check::folder $tag.txt] $vdd 40 200e-9
    } frequency]} {
        check::fail $frequency
        continue
    }
    check::compare $label $frequency $law
}

# Hold with EN low from 1.0 to 1.5 us
# The phase must stand still, so CLK does not toggle while EN is low, and the
# next rising edge comes 0.5 us later than it would have without the hold. Edges
# are counted from 1 ns after EN falls, since CLK may still settle through its
# output resistance.
puts "modelcheck: running EN low from 1.0 to 1.5 us at code 64"
set enable "pwl(0 0 10n 0 10.1n 1.2 1u 1.2 1.0001u 0 1.5u 0 1.5001u 1.2)"
if {[catch {
    check::run hold "[check::circuit "Andolin model, EN low for 0.5 us" 64 1.2 27 $check::card $enable]
.control
tran $check::step 2.6u 0 $check::step
wrdata hold.txt v(clk)
.endc"
    set wave [measure::read_wave [file join $check::folder hold.txt]]
    set held {}
    foreach edge {rise fall} {
        foreach time [measure::crossings $wave 0.6 $edge 1.001e-6] {
            if {$time < 1.5e-6} {
                lappend held $time
            }
        }
    }
    foreach time [measure::crossings $wave 0.6 rise 0.2e-6] {
        if {$time >= 1.0e-6} break
        set before $time
    }
    set resumed [lindex [measure::crossings $wave 0.6 rise 1.5e-6] 0]
    set after [expr {1.0 / [measure::period $wave 0.6 15 1.55e-6]}]
    list $held $before $resumed $after
} result]} {
    check::fail $result
} else {
    lassign $result held before resumed after
    puts "modelcheck: [llength $held] edges while EN is low"
    if {[llength $held] > 0} {
        check::fail "CLK toggled at [lindex $held 0] s with EN low"
    }
    set law [modelfit::frequency $parameters 64 1.2 27 $check::vref]
    set period [expr {1.0 / $law}]
    set missed [expr {1e12 * ($resumed - 0.5e-6 - ($before + $period * ceil((1.0e-6 - $before) / $period)))}]
    puts [format "modelcheck: first rising edge after the hold %+.2f ps from the held phase" $missed]
    if {abs($missed) > 20.0} {
        check::fail "the phase moved [format %.2f $missed] ps during the hold against 20 ps"
    }
    check::compare "code 64 after the hold" $after $law
}

# Sweep every code at 1.2 V and 27 C in one ngspice run
puts "modelcheck: sweeping codes 0 to 127 at 1.2 V and 27 C"
set lines {.control}
for {set code 0} {$code < 128} {incr code} {
    for {set bit 0} {$bit < 7} {incr bit} {
        lappend lines "alter vt$bit dc=[expr {($code >> $bit) & 1 ? 1.2 : 0}]"
    }
    lappend lines "tran $check::sweep_step 0.8u 0 $check::sweep_step" "wrdata sweep$code.txt v(clk)" "destroy all"
}
lappend lines .endc
set frequencies {}
set worst 0.0
if {[catch {
    check::run sweep "[check::circuit "Andolin model, every code" 0 1.2 27 $check::card]\n[join $lines \n]"
    for {set code 0} {$code < 128} {incr code} {
        set frequency [check::frequency [file join $check::folder sweep$code.txt] 1.2 10 100e-9]
        lappend frequencies $frequency
        set error [expr {100.0 * ($frequency / [modelfit::frequency $parameters $code 1.2 27 $check::vref] - 1.0)}]
        if {abs($error) > abs($worst)} {
            set worst $error
        }
    }
} message]} {
    check::fail $message
} else {
    puts [format "modelcheck: sweep against the law, worst %+.5f%%" $worst]
    if {abs($worst) > $check::bar_pct} {
        check::fail "the sweep is [format %.5f $worst]% from the law against $check::bar_pct%"
    }
    set law [modelfit::code_law $frequencies]
    puts [format "model: code 0 %.4f MHz, code 127 %.4f MHz" [expr {[lindex $frequencies 0] * 1e-6}] \
        [expr {[lindex $frequencies end] * 1e-6}]]
    puts [format "model: largest step %.4f%% into code %d" [dict get $law step_max_pct] [dict get $law step_max_code]]
    puts [format "model: code law nonlinearity %.5f LSB integral, %.5f LSB differential" \
        [dict get $law inl_lsb] [dict get $law dnl_lsb]]
    puts [format "model: N - 127 %.2f, 20 MHz at code %.2f" [dict get $law n_minus_top] [dict get $law code_target]]

    # Print the law's own figures, which show the sweep's numerical floor
    set exact {}
    for {set code 0} {$code < 128} {incr code} {
        lappend exact [modelfit::frequency $parameters $code 1.2 27 $check::vref]
    }
    set exact [modelfit::code_law $exact]
    puts [format "law: largest step %.4f%% into code %d, N - 127 %.2f, 20 MHz at code %.2f" \
        [dict get $exact step_max_pct] [dict get $exact step_max_code] [dict get $exact n_minus_top] \
        [dict get $exact code_target]]
}

if {$check::failures > 0} {
    puts "modelcheck: $check::failures checks failed"
    exit 1
}
puts "modelcheck: every check passed"
