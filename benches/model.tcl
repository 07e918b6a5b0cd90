#!/usr/bin/env tclsh
# Behavioural model fitted from block runs, against the transistors

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts fgic.tcl]
source [file join $root scripts modelfit.tcl]
foreach library {measure decks start toggles} {
    source [file join $root benches lib $library.tcl]
}

# Run the whole circuit with gear at reltol=1e-3
# The trim bench found the period within 0.03% of reltol=1e-4 there, and t_d
# within 17.5 ps, against the 1% that the model must meet.
lappend start::options ".option method=gear reltol=1e-3"

set corner [decks::environment SIGNOFF_CORNER]
set vdd [decks::environment SIGNOFF_VDD]
set temp [decks::environment SIGNOFF_TEMP]
set folder [decks::environment SIGNOFF_DIR]
set netlist [decks::environment SIGNOFF_NETLIST]

namespace eval bench {
    # Grid of the ramp current, the whole range, since each point is one DC sweep
    variable current_supplies {1.08 1.2 1.32}
    variable current_temperatures {-40 27 125}

    # Middle of the trim range, whose swing the current is averaged over
    variable middle 64

    # Model runs
    # A 50 ps step reads the model's period within about 2e-7, and 200 ps within
    # 1.4e-6 for the sweep of every code (modelcheck).
    variable model_step 50e-12
    variable sweep_step 200e-12

    variable transients 0
    variable iterations 0
    variable timepoints 0
    variable seconds 0.0
    variable dc_runs 0
}

proc bench::say {message} {
    puts "model: $message"
    flush stdout
}

# Run a kit deck, timing it and counting a transient's effort
proc bench::run {name text {transient 0}} {
    variable seconds
    variable dc_runs
    set started [clock milliseconds]
    set log [decks::run $name $text]
    set seconds [expr {$seconds + ([clock milliseconds] - $started) / 1000.0}]
    if {$transient} {
        count $log
    } else {
        incr dc_runs
    }
    return $log
}

proc bench::count {log} {
    variable transients
    variable iterations
    variable timepoints
    set effort [decks::effort $log]
    incr transients
    incr iterations [dict get $effort iterations]
    incr timepoints [dict get $effort points]
}

# Count the effort of whole-circuit runs that the start library ran
proc bench::count_logs {names started} {
    variable seconds
    foreach name $names {
        set handle [open [file join [decks::environment SIGNOFF_DIR] $name.log] r]
        count [read $handle]
        close $handle
    }
    set seconds [expr {$seconds + ([clock milliseconds] - $started) / 1000.0}]
}

proc bench::tag {vdd temp} {
    return [string map {. p - m} "${vdd}v_${temp}c"]
}

# Threshold swing of the law at a code and VREF
proc bench::law_swing {array code vref} {
    set units [modelfit::units $array $code]
    return [expr {$vref * ([dict get $array c_th] - $units * [dict get $array c_u]) / [dict get $array c_r]}]
}

# Supply and temperature one step from the corner's point towards 1.2 V and 27 C
# From typical, which sits on that point, the steps go up.
proc bench::neighbours {vdd temp} {
    set supply [expr {$vdd > 1.26 ? $vdd - 0.12 : $vdd + 0.12}]
    set warm [expr {$temp > 76 ? $temp - 98 : $temp + 67}]
    return [list [format %.4g $supply] [format %.4g $warm]]
}

# Delay and threshold swing from one short whole-circuit run
# The run from the .ic start holds four toggles. Every toggle gives t_d, and the
# swing is read on the ramps released after the first period, since the first
# refreshed ramp still carries about 0.2% of the start's gate error.
proc bench::delay_run {array vdd temp code} {
    set name "delay_[tag $vdd $temp]_code$code"
    set period [start::period $code]
    set stop [expr {int(ceil((2.0 * $period * 1.03 + 5e-9) * 1e9))}]
    say "t_d at $vdd V, $temp C and code $code, $stop ns from .ic lines"
    set started [clock milliseconds]
    set waves [toggles::sort [start::run $name $vdd $temp $code [toggles::vectors] {} $stop]]
    count_logs [list $name] $started
    set result [toggles::measure $waves $vdd]
    set delays [dict get $result delays]
    if {[llength $delays] < 3} {
        error "model: only [llength $delays] toggles in $name"
    }

    set half [expr {$vdd / 2.0}]
    set vb [dict get $waves vb]
    set swings {}
    set laws {}
    set rises {}
    set holds {}
    set ramp_times {}
    foreach side {a b} {
        set crossings [measure::crossings [measure::difference [dict get $waves $side fg] $vb] 0.0 rise]
        foreach release [measure::releases [dict get $waves $side ramp] [dict get $waves $side dis] $half] {
            set begin [dict get $release start]
            if {$begin < 0.9 * $period} continue
            set crossing {}
            foreach time $crossings {
                if {$time > $begin} {
                    set crossing $time
                    break
                }
            }
            if {$crossing eq ""} continue
            set held [dict get $release held]
            set level [measure::value_at [dict get $waves $side ramp] $crossing]
            set vref [measure::value_at [dict get $waves vrefin] $crossing]
            set law [law_swing $array $code $vref]
            lappend swings [expr {($level - $held) / $law}]
            lappend laws $law
            lappend rises [expr {$level - $held}]
            lappend holds $held
            lappend ramp_times [list [expr {$crossing - $begin}] [expr {$level - $held}] $vref]
        }
    }
    if {[llength $swings] == 0} {
        error "model: no ramp from a refresh reaches its crossing in $name"
    }
    set delay [toggles::mean $delays]
    set swing [toggles::mean $swings]
    say [format "t_d %.4f ns over %d toggles, swing %.5f of the law's over %d ramps, held at %.2f mV" \
        [expr {$delay * 1e9}] [llength $delays] $swing [llength $swings] [expr {[toggles::mean $holds] * 1e3}]]
    return [dict create delay $delay swing $swing law [toggles::mean $laws] rise [toggles::mean $rises] \
        held [toggles::mean $holds] ramps $ramp_times]
}

# Ramp current over its swing at one supply and temperature
# One output is swept from the held level to the top of the swing with the other
# held, and the current is the mean of 1/I over that range, the current that the
# ramp integrates. VREF is the level that the converter sees in the running
# circuit.
proc bench::current {vdd temp vref low high} {
    set name "current_[tag $vdd $temp]"
    set top [format %.4f [expr {$high + 0.02}]]
    set text [join [list [decks::preamble "Ramp current over its swing" $vdd $temp] \
        "VDD vdd 0 {vdd}" \
        "VREFIN vref 0 $vref" \
        "XBIAS vdd 0 vref vdd ira irb vb nbias ready vtoi" \
        "VRA ira 0 0" \
        "VRB irb 0 [format %.5f $low]" \
        ".control" \
        "op" \
        "let ready_level = v(ready)" \
        "print ready_level" \
        "dc vra 0 $top 0.002" \
        "wrdata $name.txt i(vra)" \
        ".endc"] \n]
    set log [run $name $text]
    if {[decks::value $log ready_level] < 0.5 * $vdd} {
        error "model: the converter's operating point at $vdd V and $temp C has READY low"
    }
    set wave [measure::read_wave [file join [decks::environment SIGNOFF_DIR] $name.txt]]
    return [mean_current $wave $low $high]
}

# Mean of 1/I between two voltages of a swept I(V), by the trapezoid rule
proc bench::mean_current {wave low high} {
    set sum 0.0
    set previous {}
    foreach {voltage current} $wave {
        if {$current <= 0.0} {
            error "model: the ramp current is $current A at $voltage V"
        }
        if {$previous ne ""} {
            lassign $previous v0 i0
            set from [expr {max($v0, $low)}]
            set to [expr {min($voltage, $high)}]
            if {$to > $from} {
                set at_from [expr {$i0 + ($current - $i0) * ($from - $v0) / ($voltage - $v0)}]
                set at_to [expr {$i0 + ($current - $i0) * ($to - $v0) / ($voltage - $v0)}]
                set sum [expr {$sum + 0.5 * (1.0 / $at_from + 1.0 / $at_to) * ($to - $from)}]
            }
        }
        set previous [list $voltage $current]
    }
    if {$sum <= 0.0 || [lindex $wave end-1] < $high} {
        error "model: the current sweep does not span $low to $high V"
    }
    return [expr {($high - $low) / $sum}]
}

# Ramp capacitance from a transient of the converter, one ramp and one comparator
# The comparator is refreshed at VB with TH at VREF, then TH falls and the code's
# trims rise, as in the running circuit, and the ramp is released at 3 ns. The
# time from the release to the top of the swing, over the swing, times the
# current that the DC sweep gives over the same range, is the ramp capacitance,
# the converter's own output included.
proc bench::capacitance {vdd temp vref code low high current} {
    set name "ceff_[tag $vdd $temp]"
    set level [format %.5f $vref]
    set trims {}
    for {set bit 0} {$bit < 7} {incr bit} {
        if {($code >> $bit) & 1} {
            lappend trims "VT$bit t$bit 0 pwl(0 0 1.5n 0 1.6n $level)"
        } else {
            lappend trims "VT$bit t$bit 0 0"
        }
    }
    set stop [expr {int(ceil((3e-9 + 1.3 * 0.5 * [start::period $code]) * 1e9))}]
    set text [join [list [decks::preamble "Ramp capacitance with the comparator's array" $vdd $temp] \
        "VDD vdd 0 {vdd}" \
        "VREFIN vref 0 $level" \
        "XBIAS vdd 0 vref vdd ramp irb vb nbias ready vtoi" \
        "VRB irb 0 [format %.5f $low]" \
        "XRAMP vdd 0 ramp dis ramp" \
        "XWRAMP ramp 0 cparasitic c=20f" \
        "XCOMP vdd 0 ramp th t0 t1 t2 t3 t4 t5 t6 vb nbias ref refb arm trip fgcomp" \
        "VDIS dis 0 pwl(0 {vdd} 3n {vdd} 3.1n 0)" \
        "VOPEN ref 0 pwl(0 {vdd} 0.5n {vdd} 0.6n 0)" \
        "VOPENB refb 0 pwl(0 0 0.5n 0 0.6n {vdd})" \
        "VTH th 0 pwl(0 $level 1n $level 1.1n 0)" \
        {*}$trims \
        "VARM arm 0 pwl(0 0 2n 0 2.1n {vdd})" \
        ".option method=gear" \
        ".control" \
        "save v(ramp) v(dis) v(ready)" \
        "tran 0.02n ${stop}n 0 0.05n" \
        "rusage all" \
        "let ready_level = v(ready)\[0\]" \
        "print ready_level" \
        "wrdata ${name}_ramp.txt v(ramp)" \
        "wrdata ${name}_dis.txt v(dis)" \
        ".endc"] \n]
    set log [run $name $text 1]
    if {[decks::value $log ready_level] < 0.5 * $vdd} {
        error "model: the converter in $name starts with READY low"
    }
    set ramp [measure::read_wave [file join [decks::environment SIGNOFF_DIR] ${name}_ramp.txt]]
    set dis [measure::read_wave [file join [decks::environment SIGNOFF_DIR] ${name}_dis.txt]]
    set releases [measure::releases $ramp $dis [expr {$vdd / 2.0}]]
    if {[llength $releases] != 1} {
        error "model: $name shows [llength $releases] ramp releases, not one"
    }
    lassign $releases release
    set held [dict get $release held]
    set swing [expr {$high - $low}]
    set top [lindex [measure::crossings $ramp [expr {$held + $swing}] rise [dict get $release start]] 0]
    if {$top eq ""} {
        error "model: the ramp in $name never rises [format %.1f [expr {$swing * 1e3}]] mV"
    }
    return [expr {$current * ($top - [dict get $release start]) / $swing}]
}

# Run the model in plain ngspice at the given codes and return their frequencies
# Each code has its own run with EN rising at 10 ns, as in modelcheck, long
# enough for count periods after from at the law's lowest frequency of them.
# The deck loads the compiled model itself, so that the kit decks in the same
# folder never see it.
proc bench::model_runs {name card codes vdd temp step count from} {
    set directory [decks::environment SIGNOFF_DIR]
    lassign [modelfit::read_parameters $card] model parameters
    set slowest [tcl::mathfunc::min {*}[lmap code $codes {modelfit::frequency $parameters $code $vdd $temp}]]
    set stop [format %.0fn [expr {ceil(($from + ($count + 2) / $slowest) * 1e8) * 10}]]
    set lines [list "Andolin model, [llength $codes] codes at $vdd V and $temp C" \
        ".control" "pre_osdi [file join $directory andolin.osdi]" ".endc" \
        ".include $card" ".temp $temp" "vdd vdd 0 $vdd" "vrefsrc vrefsrc 0 0.4" "rref vrefsrc vref 1k" \
        "ven ensrc 0 pwl(0 0 10n 0 10.1n $vdd)" "ren ensrc en 1k"]
    for {set bit 0} {$bit < 7} {incr bit} {
        lappend lines "vt$bit t$bit 0 0"
    }
    lappend lines "n1 vdd 0 vref en t0 t1 t2 t3 t4 t5 t6 clk $model" "cload clk 0 50f" ".control"
    foreach code $codes {
        for {set bit 0} {$bit < 7} {incr bit} {
            lappend lines "alter vt$bit dc=[expr {($code >> $bit) & 1 ? $vdd : 0}]"
        }
        lappend lines "tran $step $stop 0 $step" "wrdata ${name}_$code.txt v(clk)" "destroy all"
    }
    lappend lines ".endc" ".end"
    set handle [open [file join $directory $name.sp] w]
    puts $handle [join $lines \n]
    close $handle
    set previous [pwd]
    cd $directory
    set status [catch {exec ngspice -b $name.sp > $name.log 2>@1} message]
    cd $previous
    set handle [open [file join $directory $name.log] r]
    set log [read $handle]
    close $handle
    foreach line [split $log \n] {
        if {[regexp -nocase {^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|no such device|unknown model|could not load} $line]} {
            error "model: ngspice failed in the model deck $name: [string trim $line]"
        }
    }
    if {$status} {
        error "model: ngspice exited with an error in the model deck $name: $message"
    }
    set result [dict create]
    foreach code $codes {
        set wave [measure::read_wave [file join $directory ${name}_$code.txt]]
        dict set result $code [expr {1.0 / [measure::period $wave [expr {$vdd / 2.0}] $count $from]}]
    }
    return $result
}

foreach tool {ngspice openvaf} {
    if {[auto_execok $tool] eq ""} {
        error "model: $tool is not installed"
    }
}
bench::say "corner $corner at $vdd V and $temp C"

# Read the array from the netlist
lassign [modelfit::capacitors $netlist] array bit_error
bench::say [format "array C_R %.2f and C_TH %.2f units of C_U, worst bit weight %+.3f%%" \
    [expr {[dict get $array c_r] / [dict get $array c_u]}] [expr {[dict get $array c_th] / [dict get $array c_u]}] $bit_error]

# Measure t_d and the threshold swing on short whole-circuit runs
# Codes 0 and 127 at the corner's point fix t_d there and its rise with the
# code, and code 64 one step towards 1.2 V and 27 C in supply and in
# temperature fixes the two slopes.
lassign [bench::neighbours $vdd $temp] supply_step temp_step
set delay_points [list [list $vdd $temp 0] [list $vdd $temp 127] \
    [list $supply_step $temp $bench::middle] [list $vdd $temp_step $bench::middle]]
set delays {}
set swings {}
set thresholds {}
set holds {}
set in_place {}
foreach point $delay_points {
    lassign $point point_vdd point_temp code
    set result [bench::delay_run $array $point_vdd $point_temp $code]
    lappend delays [list $point_vdd $point_temp $code [dict get $result delay]]
    if {$point_vdd == $vdd && $point_temp == $temp} {
        lappend swings [dict get $result swing]
        lappend thresholds [list $code [dict get $result law] [dict get $result rise]]
        lappend holds [dict get $result held]
        lappend in_place {*}[dict get $result ramps]
    }
}
set swing [toggles::mean $swings]
set held [toggles::mean $holds]
bench::say [format "swing %.5f of the law's at the corner's point, ramps held at %.2f mV" $swing [expr {$held * 1e3}]]

# Ramp current over the middle code's swing on its grid
set vref [start::running_vref $bench::middle]
set low $held
set high [expr {$held + $swing * [bench::law_swing $array $bench::middle $vref]}]
bench::say [format "ramp current over %.1f to %.1f mV at VREF %.4f V" [expr {$low * 1e3}] [expr {$high * 1e3}] $vref]
set currents {}
foreach point_vdd $bench::current_supplies {
    foreach point_temp $bench::current_temperatures {
        set current [bench::current $point_vdd $point_temp $vref $low $high]
        bench::say [format "current at %g V and %g C %.5f uA" $point_vdd $point_temp [expr {$current * 1e6}]]
        lappend currents [list $point_vdd $point_temp $current]
    }
}

# Ramp capacitance at the corner's point, and the same read off the whole circuit
set current [bench::current $vdd $temp $vref $low $high]
set c_eff [bench::capacitance $vdd $temp $vref $bench::middle $low $high $current]
bench::say [format "ramp capacitance %.5f pF at %.5f uA" [expr {$c_eff * 1e12}] [expr {$current * 1e6}]]

# Write the block results and fit the card
set results [file join $folder model_blocks.txt]
set handle [open $results w]
puts $handle "# Block results of the model bench, $corner"
puts $handle [format "vref %.6g" $vref]
puts $handle [format "c_eff %.8g" $c_eff]
foreach point $thresholds {
    puts $handle [format "swing %d %.8g %.8g" {*}$point]
}
foreach point $currents {
    puts $handle [format "current %g %g %.10g" {*}$point]
}
foreach point $delays {
    puts $handle [format "t_d %g %g %d %.10g" {*}$point]
}
close $handle
bench::say "fitting [file tail $results]"
set card [file join $folder andolin_$corner.lib]
set parameters [modelfit::main [list -results $results -netlist $netlist -name andolin_$corner -out $card]]

# Cross-check the capacitance against the whole circuit's own ramps
set ratios {}
foreach ramp $in_place {
    lassign $ramp time rise level
    set resistance [expr {[dict get $parameters r] * (1.0 + [dict get $parameters tc1] * ($temp - 27.0)
        + [dict get $parameters tc2] * ($temp - 27.0) ** 2 + [dict get $parameters r_vdd] * ($vdd - 1.2))}]
    lappend ratios [expr {$level / $resistance * $time / $rise}]
}
set c_circuit [toggles::mean $ratios]
bench::say [format "ramp capacitance read off the whole circuit's ramps %.5f pF, %+.3f%% from the ramp bench's" \
    [expr {$c_circuit * 1e12}] [expr {100.0 * ($c_circuit / $c_eff - 1.0)}]]

# Compile the model
bench::say "compiling model/andolin.va"
if {[catch {exec openvaf [file join $root model andolin.va] -o [file join $folder andolin.osdi] 2>@1} message]} {
    error "model: OpenVAF failed: $message"
}

# Sweep every code on the model
bench::say "sweeping codes 0 to 127 on the model"
set codes {}
for {set code 0} {$code < 128} {incr code} {
    lappend codes $code
}
set sweep [bench::model_runs model_sweep $card $codes $vdd $temp $bench::sweep_step 10 100e-9]
set law [modelfit::code_law [dict values $sweep]]
set target [expr {max(0, min(127, round([dict get $law code_target])))}]

# Run the model and the transistors at five codes
set checked [lsort -integer -unique [list 0 32 $target 96 127]]
bench::say "model at codes [join $checked {, }]"
set model [bench::model_runs model_codes $card $checked $vdd $temp $bench::model_step 30 200e-9]
set guesses [dict create]
dict for {code frequency} $model {
    dict set guesses $code [expr {1.0 / $frequency}]
}
bench::say "transistors at codes [join $checked {, }] from .ic lines"
set started [clock milliseconds]
set transistors [start::frequencies check_code $vdd $temp $guesses {} 1 0.02]
set names [lmap code [dict keys $transistors] {format check_code%d $code}]
bench::count_logs $names $started

# Report the agreement
set worst 0.0
dict for {code frequency} $transistors {
    set error [expr {100.0 * ([dict get $model $code] / $frequency - 1.0)}]
    bench::say [format "code %d: model %.5f MHz, transistors %.5f MHz, %+.4f%%" $code \
        [expr {[dict get $model $code] * 1e-6}] [expr {$frequency * 1e-6}] $error]
    puts [format "error_%d_pct = %.4f" $code $error]
    set worst [expr {max($worst, abs($error))}]
}
puts [format "freq_error_max_pct = %.4f" $worst]
puts [format "code_target = %d" $target]
puts [format "c_eff_pf = %.5f" [expr {$c_eff * 1e12}]]
puts [format "c_eff_circuit_pct = %.4f" [expr {100.0 * ($c_circuit / $c_eff - 1.0)}]]

# Report the code law of the model
bench::say "these figures come from the model's sweep of all 128 codes, not from the transistors"
puts [format "model_step_max_pct = %.5f" [expr {abs([dict get $law step_max_pct])}]]
puts [format "model_step_max_code = %d" [dict get $law step_max_code]]
puts [format "model_inl_lsb = %.5f" [dict get $law inl_lsb]]
puts [format "model_dnl_lsb = %.5f" [dict get $law dnl_lsb]]
puts [format "model_n_minus_127 = %.3f" [dict get $law n_minus_top]]
puts [format "model_code_20mhz = %.3f" [dict get $law code_target]]
puts [format "model_fmin_mhz = %.5f" [expr {[dict get $sweep 0] * 1e-6}]]
puts [format "model_fmax_mhz = %.5f" [expr {[dict get $sweep 127] * 1e-6}]]

# Report the cost of the kit runs
puts [format "sim_transients = %d" $bench::transients]
puts [format "sim_dc_runs = %d" $bench::dc_runs]
puts [format "sim_iterations = %d" $bench::iterations]
puts [format "sim_timepoints = %d" $bench::timepoints]
puts [format "sim_seconds = %.1f" $bench::seconds]
