# Tests of the model parameter fit and the model source
package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts modelfit.tcl]
set cases [file join $here cases]
set model [file join $here .. model andolin.va]

# Made-up parameters, every term non-zero
set known {
    c_r 1.47256e-12 c_th 2.07928e-12 c_u 6.32e-15 c_eff 2.05e-12 v_os -1.5e-3
    w0 1.0 w1 2.0 w2 4.0 w3 8.0 w4 16.0 w5 32.0 w6 64.0
    r 10.2e3 tc1 -85e-6 tc2 0.55e-6 r_vdd 0.004
    t_d 2.45e-9 t_d_vdd -0.6e-9 t_d_temp 2.6e-12 t_d_vdd2 0.8e-9 t_d_temp2 3e-15 t_d_vdd_temp -4e-12
    t_d_code 1.3e-12
}

# Every combination of the given lists
proc grid {args} {
    set points {{}}
    foreach values $args {
        set points [concat {*}[lmap point $points {lmap value $values {concat $point $value}}]]
    }
    return $points
}

# Write block results from the parameters at the given points
# The laws are typed out here again, apart from the script's own. The ramp's
# C_eff is written as the card's over the threshold's gain, and the swing is
# measured at the given codes.
proc write_blocks {parameters currents delays {gain 0.99} {codes {0 127}}} {
    dict with parameters {}
    set handle [file tempfile path .txt]
    puts $handle "# Made-up block results from known parameters"
    puts $handle "vref 0.4"
    puts $handle "c_eff [expr {$c_eff / $gain}]"
    foreach code $codes {
        set law [expr {0.37 * ($c_th - $code * $c_u) / $c_r}]
        puts $handle [format "swing %d %.12g %.12g" $code $law [expr {$gain * ($law + $v_os)}]]
    }
    foreach point $currents {
        lassign $point vdd temp
        set dv [expr {$vdd - 1.2}]
        set dt [expr {$temp - 27.0}]
        set resistance [expr {$r * (1.0 + $tc1 * $dt + $tc2 * $dt * $dt + $r_vdd * $dv)}]
        puts $handle [format "current %g %g %.12g" $vdd $temp [expr {0.4 / $resistance}]]
    }
    foreach point $delays {
        lassign $point vdd temp code
        set dv [expr {$vdd - 1.2}]
        set dt [expr {$temp - 27.0}]
        set delay [expr {$t_d + $t_d_vdd * $dv + $t_d_temp * $dt + $t_d_vdd2 * $dv * $dv
            + $t_d_temp2 * $dt * $dt + $t_d_vdd_temp * $dv * $dt + $t_d_code * $code}]
        puts $handle [format "t_d %g %g %d %.12g" $vdd $temp $code $delay]
    }
    close $handle
    return $path
}

# List the parameters that miss their known value by more than 0.1%
proc misses {fitted known} {
    set missed {}
    dict for {name value} $known {
        if {$value == 0.0 ? [dict get $fitted $name] != 0.0 : abs([dict get $fitted $name] / $value - 1.0) > 1e-3} {
            lappend missed $name
        }
    }
    return $missed
}

proc fit_blocks {parameters currents delays} {
    set path [write_blocks $parameters $currents $delays]
    set fitted [modelfit::fit [modelfit::read_results $path] [file join $::here .. cells fgcomp.spice]]
    file delete $path
    return $fitted
}

# Known answer from a full grid
test fit-known {every parameter comes back within 0.1% from made-up block data} -body {
    misses [fit_blocks $known [grid {1.08 1.2 1.32} {-40 27 125}] [grid {1.08 1.2 1.32} {-40 27 125} {0 127}]] $known
} -result {} -match glob -output {*residual 0.0000%*}

test fit-larger-grid {a five by four grid gives the same parameters} -body {
    misses [fit_blocks $known [grid {1.08 1.14 1.2 1.26 1.32} {-40 0 60 125}] \
        [grid {1.08 1.14 1.2 1.26 1.32} {-40 0 60 125} {0 64 127}]] $known
} -result {} -match glob -output {*}

test fit-scaled {a second set, twice the resistance and half the delay, comes back too} -body {
    set other [dict merge $known {r 20.4e3 t_d 1.225e-9 tc1 -170e-6 t_d_temp 1.3e-12}]
    misses [fit_blocks $other [grid {1.08 1.2 1.32} {-40 27 125}] [grid {1.08 1.2 1.32} {-40 27 125} {64 96}]] $other
} -result {} -match glob -output {*}

# The model bench's grid at slow_cold
# t_d at codes 0 and 127 at the corner's point and at code 64 one step towards
# 1.2 V and 27 C in each, which fixes t_d, its supply, temperature and code terms
set bench_delays {{1.08 -40 0} {1.08 -40 127} {1.2 -40 64} {1.08 27 64}}
set linear [dict merge $known {t_d_vdd2 0.0 t_d_temp2 0.0 t_d_vdd_temp 0.0}]
test fit-bench-grid {the bench's four t_d points give the linear terms and hold the rest at zero} -body {
    misses [fit_blocks $linear [grid {1.08 1.2 1.32} {-40 27 125}] $bench_delays] $linear
} -result {} -match glob -output {*the t_d grid does not fix t_d_vdd2, t_d_temp2, t_d_vdd_temp, held at zero*}

test fit-bench-grid-curved {on a curved t_d the bench's grid still gives t_d at its own points} -body {
    set fitted [fit_blocks $known [grid {1.08 1.2 1.32} {-40 27 125}] $bench_delays]
    set worst 0.0
    foreach point $bench_delays {
        lassign $point vdd temp code
        set fit [modelfit::frequency $fitted $code $vdd $temp]
        set law [modelfit::frequency $known $code $vdd $temp]
        set worst [expr {max($worst, abs($fit / $law - 1.0))}]
    }
    expr {$worst < 1e-9}
} -result 1 -match glob -output {*}

test fit-one-supply {a current at one supply holds the supply term at zero} -body {
    set flat [dict merge $known {r_vdd 0.0}]
    misses [fit_blocks $flat [grid {1.2} {-40 27 125}] [grid {1.08 1.2 1.32} {-40 27 125} {0 127}]] $flat
} -result {} -match glob -output {*does not fix r_vdd, held at zero*}

test fit-swing {the card's C_eff is the ramp's times the threshold's gain} -body {
    set path [write_blocks $known [grid {1.08 1.2 1.32} {-40 27 125}] [grid {1.2} {27} {0 127}] 0.98]
    set fitted [modelfit::fit [modelfit::read_results $path] [file join $here .. cells fgcomp.spice]]
    file delete $path
    list [format %.6g [dict get $fitted c_eff]] [format %.6g [dict get $fitted v_os]]
} -result {2.05e-12 -0.0015} -match glob -output {*threshold's gain 0.98000*threshold offset -1.5000 mV*}

test fit-swing-one-code {a swing at one code gives the gain and holds the offset at zero} -body {
    set flat [dict merge $known {v_os 0.0}]
    set path [write_blocks $flat [grid {1.08 1.2 1.32} {-40 27 125}] [grid {1.2} {27} {0 127}] 0.98 {64}]
    set fitted [modelfit::fit [modelfit::read_results $path] [file join $here .. cells fgcomp.spice]]
    file delete $path
    list [format %.6g [dict get $fitted c_eff]] [dict get $fitted v_os]
} -result {2.05e-12 0.0} -match glob -output {*does not fix v_os, held at zero*}

test fit-singular {t_d whose codes change only with the supply fails} -body {
    fit_blocks $known [grid {1.08 1.2 1.32} {-40 27 125}] {{1.08 27 0} {1.14 27 30} {1.2 27 60} {1.26 27 90}}
} -returnCodes error -result {modelfit: the points do not fix every term of the t_d polynomial} -match glob -output {*}

# Command line, on typed block results
test main-card {the command line writes a card with the given C_eff and the circuit's C_TH} -body {
    set handle [file tempfile path .lib]
    close $handle
    modelfit::main [list -results [file join $cases model_blocks.txt] \
        -netlist [file join $here .. cells fgcomp.spice] -name andolin_typed -out $path]
    lassign [modelfit::read_parameters $path] name parameters
    file delete $path
    list $name [dict get $parameters c_eff] [format %.3f [expr {[dict get $parameters c_th] / [dict get $parameters c_u]}]]
} -result {andolin_typed 2.05e-12 329.000} -match glob -output {*wrote*}

# The circuit's own array: 233, 329 and 1 units of 6.32 fF
test array-circuit {cells/fgcomp.spice gives C_R 233, C_TH 329 and C_U 6.32 fF} -body {
    lassign [modelfit::capacitors [file join $here .. cells fgcomp.spice]] array worst
    list [format %.3f [expr {[dict get $array c_r] / [dict get $array c_u]}]] \
        [format %.3f [expr {[dict get $array c_th] / [dict get $array c_u]}]] \
        [format %.3f [expr {[dict get $array c_u] * 1e15}]] [expr {abs($worst) < 1e-9}]
} -result {233.000 329.000 6.320 1}

test array-hand {the hand-worked array gives 1.5 pF, 2.1 pF and 6 fF} -body {
    lassign [modelfit::capacitors [file join $cases model_array.spice]] array worst
    lmap name {c_r c_th c_u} {format %.4f [expr {[dict get $array $name] * 1e12}]}
} -result {1.5000 2.1000 0.0060}

# Bit 6 at 65 units: C_U = 768/127 fF, and bits 0 to 5 read 762/768 - 1 = -0.78125%
test array-uneven {the worst bit weight keeps its sign} -body {
    lassign [modelfit::capacitors [file join $cases model_array_uneven.spice]] array worst
    list [format %.5f [expr {[dict get $array c_u] * 1e15}]] [format %.5f $worst]
} -result {6.04724 -0.78125}

# Bit 6 at 65 units of 6 fF: w6 = 390 / 6.04724 = 64.4922, and bit 0 reads 6 / 6.04724
test array-weights {each bit's weight is its coupling in units of C_U} -body {
    lassign [modelfit::capacitors [file join $cases model_array_uneven.spice]] array worst
    list [format %.4f [dict get $array w6]] [format %.5f [dict get $array w0]]
} -result {64.4922 0.99219}

test array-weights-circuit {the circuit's bits weigh 1 to 64 units} -body {
    lassign [modelfit::capacitors [file join $here .. cells fgcomp.spice]] array worst
    lmap bit {0 1 2 3 4 5 6} {format %.6f [dict get $array w$bit]}
} -result {1.000000 2.000000 4.000000 8.000000 16.000000 32.000000 64.000000}

test array-missing {a trim input with no capacitor fails by name} -body {
    modelfit::capacitors [file join $cases model_array_missing.spice]
} -returnCodes error -result {fgic: no coupling capacitance from input t3 to the floating gate}

# Hand-worked law at code 64 with the defaults
# (329 - 64) / 233 * 2.042 pF * 9965.46 Ohm + 2.4167 ns = 25.5610 ns, so 19.5611 MHz
test law-typical {the defaults give 19.5611 MHz at code 64, 1.2 V and 27 C} -body {
    format %.4f [expr {[modelfit::frequency $modelfit::defaults 64 1.2 27] * 1e-6}]
} -result 19.5611

# At 1.08 V and 125 C: R = 9965.46 Ohm * (1 - 109.6e-6 * 98 + 0.576e-6 * 98^2) = 9913.55 Ohm
# and t_d = 2.4167 + 0.0026 * 98 = 2.6715 ns, so T/2 = 25.6952 ns and 19.4589 MHz
test law-hot {temperature enters through R and t_d} -body {
    format %.4f [expr {[modelfit::frequency $modelfit::defaults 64 1.08 125] * 1e-6}]
} -result 19.4589

# Bit 6 at 32 units puts 32 units on the gate at code 64 against 63 at code 63
test law-bit-weight {a bit drawn with half its units makes the step into it fall} -body {
    set short [dict merge $modelfit::defaults {w6 32.0}]
    list [expr {[modelfit::frequency $short 64 1.2 27] < [modelfit::frequency $short 63 1.2 27]}] \
        [expr {[modelfit::frequency $modelfit::defaults 64 1.2 27] > [modelfit::frequency $modelfit::defaults 63 1.2 27]}]
} -result {1 1}

test law-vref {VREF cancels without a threshold offset} -body {
    set plain [dict merge $known {v_os 0.0}]
    expr {abs([modelfit::frequency $plain 64 1.2 27 0.38] / [modelfit::frequency $plain 64 1.2 27 0.42] - 1.0) < 1e-12}
} -result 1

# The offset's time, C_eff * v_os * R / VREF, at code 64, 1.2 V and 27 C:
# 2.05 pF * -1.5 mV * 10.2 kOhm / 0.4 V = -78.4125 ps
test law-offset {the threshold offset adds its time to the half period} -body {
    set plain [dict merge $known {v_os 0.0}]
    format %.4f [expr {(0.5 / [modelfit::frequency $known 64 1.2 27 0.4] - 0.5 / [modelfit::frequency $plain 64 1.2 27 0.4]) * 1e12}]
} -result -78.4125

# Parameter set round trip
test parameters-round-trip {a written .model card reads back to 10 digits} -body {
    set handle [file tempfile path .lib]
    close $handle
    modelfit::write_parameters $path andolin_test $known "the test's made-up parameters"
    lassign [modelfit::read_parameters $path] name parameters
    file delete $path
    list $name [misses $parameters $known]
} -result {andolin_test {}} -match glob -output {*}

test parameters-missing {a card without the temperature terms fails} -body {
    set handle [file tempfile path .lib]
    puts $handle ".model andolin_test andolin c_r=1p c_th=2p c_u=6f w0=1 w1=2 w2=4 w3=8 w4=16 w5=32 w6=64 c_eff=2p v_os=0 r=10k"
    close $handle
    catch {modelfit::read_parameters $path} message
    file delete $path
    set message
} -match glob -result {modelfit: * gives no tc1}

# Missing and garbled block results
test results-missing-file {a missing results file fails} -body {
    modelfit::read_results [file join $cases no_such_blocks.txt]
} -returnCodes error -match glob -result {modelfit: no block results *no_such_blocks.txt}

test results-garbled {a garbled current fails with its line} -body {
    modelfit::read_results [file join $cases model_blocks_garbled.txt]
} -returnCodes error -result {modelfit: model_blocks_garbled.txt line 8, current: 4.0x0e-05 is no number}

test results-no-delay {results with no t_d points fail} -body {
    modelfit::read_results [file join $cases model_blocks_no_delay.txt]
} -returnCodes error -result {modelfit: model_blocks_no_delay.txt holds no t_d points}

test results-two-temperatures {t_d at two temperatures holds its square term at zero} -body {
    set results [modelfit::read_results [file join $cases model_blocks_two_temperatures.txt]]
    dict get [modelfit::fit $results [file join $here .. cells fgcomp.spice]] t_d_temp2
} -result 0.0 -match glob -output {*does not fix t_d_temp2, t_d_code, held at zero*}

test results-no-swing {results with no swing fail} -body {
    modelfit::read_results [file join $cases model_blocks_no_swing.txt]
} -returnCodes error -result {modelfit: model_blocks_no_swing.txt holds no swing points}

test results-swing-garbled {a swing line without its code fails with its line} -body {
    set handle [file tempfile path .txt]
    puts $handle "vref 0.4\nc_eff 2e-12\nswing 0.99"
    close $handle
    catch {modelfit::read_results $path} message
    file delete $path
    set message
} -match glob -result {modelfit: * line 3: swing takes a code, the law's swing and the measured one: swing 0.99}

test results-delay-no-code {a t_d line without its code fails with its line} -body {
    set handle [file tempfile path .txt]
    puts $handle "vref 0.4\nc_eff 2e-12\nswing 64 0.45 0.44\ncurrent 1.2 27 4e-5\nt_d 1.2 27 2.4e-9"
    close $handle
    catch {modelfit::read_results $path} message
    file delete $path
    set message
} -match glob -result {modelfit: * line 5: t_d takes a supply, a temperature, a code and a value: t_d 1.2 27 2.4e-9}

test results-delay-bad-code {a t_d line at code 128 fails} -body {
    set handle [file tempfile path .txt]
    puts $handle "vref 0.4\nc_eff 2e-12\nswing 64 0.45 0.44\ncurrent 1.2 27 4e-5\nt_d 1.2 27 128 2.4e-9"
    close $handle
    catch {modelfit::read_results $path} message
    file delete $path
    set message
} -match glob -result {modelfit: * line 5: t_d at code 128, which is no trim code}

test results-duplicate {a grid point given twice fails} -body {
    set handle [file tempfile path .txt]
    puts $handle "vref 0.4\nc_eff 2e-12\nswing 64 0.45 0.44\ncurrent 1.2 27 4e-5\ncurrent 1.2 27.0 4.1e-5"
    close $handle
    catch {modelfit::read_results $path} message
    file delete $path
    set message
} -match glob -result {modelfit: * line 5: current at 1.2 V and 27 C is given twice}

test results-negative {a negative current fails} -body {
    set handle [file tempfile path .txt]
    puts $handle "vref 0.4\nc_eff 2e-12\nswing 64 0.45 0.44\ncurrent 1.2 27 -4e-5"
    close $handle
    catch {modelfit::read_results $path} message
    file delete $path
    set message
} -match glob -result {modelfit: * line 4: the current must be positive*}

test results-nan {NaN is no number} -body {
    set handle [file tempfile path .txt]
    puts $handle "vref 0.4\nc_eff NaN"
    close $handle
    catch {modelfit::read_results $path} message
    file delete $path
    set message
} -match glob -result {modelfit: * line 2, c_eff: NaN is no number}

# Code law figures
# A period law T = a * (N - code) with a = 0.1747 ns and N = 358.2: the largest
# step is 1 / (N - 127) = 0.43253% into code 127, and 20 MHz falls at
# N - 1 / (20 MHz * a) = 71.995
proc hyperbolic {} {
    set frequencies {}
    for {set code 0} {$code < 128} {incr code} {
        lappend frequencies [expr {1.0 / (0.1747e-9 * (358.2 - $code))}]
    }
    return $frequencies
}
test code-law-known {the linear period law gives its step, N and 20 MHz code} -body {
    set law [modelfit::code_law [hyperbolic]]
    lmap name {step_max_pct step_max_code inl_lsb dnl_lsb n_minus_top code_target} {
        format %.5f [dict get $law $name]
    }
} -result {0.43253 127.00000 0.00000 0.00000 231.20000 71.99508}

# One period a quarter step long at code 64: the best line barely moves, so the
# integral error is 0.25 less its leverage, 0.248, and the differential 0.25
test code-law-kink {a quarter step at code 64 shows in both errors} -body {
    set frequencies [hyperbolic]
    lset frequencies 64 [expr {1.0 / (0.1747e-9 * (358.2 - 64 + 0.25))}]
    set law [modelfit::code_law $frequencies]
    list [format %.3f [dict get $law inl_lsb]] [format %.3f [dict get $law dnl_lsb]]
} -result {0.248 0.250}

# Extra steps of 0.6% and 0.5% at codes 10 and 100, then the other way round
proc stepped {first second} {
    set frequencies {}
    set frequency 16e6
    for {set code 0} {$code < 128} {incr code} {
        set step 0.003
        if {$code == 10} {
            set step $first
        } elseif {$code == 100} {
            set step $second
        }
        if {$code > 0} {
            set frequency [expr {$frequency * (1.0 + $step)}]
        }
        lappend frequencies $frequency
    }
    return $frequencies
}
test code-law-worst-first {the largest step wins when it comes first} -body {
    set law [modelfit::code_law [stepped 0.006 0.005]]
    list [dict get $law step_max_code] [format %.3f [dict get $law step_max_pct]]
} -result {10 0.600}

test code-law-worst-second {the largest step wins when it comes second} -body {
    set law [modelfit::code_law [stepped 0.005 0.006]]
    list [dict get $law step_max_code] [format %.3f [dict get $law step_max_pct]]
} -result {100 0.600}

test code-law-negative {a falling step wins by its size} -body {
    set law [modelfit::code_law [stepped -0.007 0.006]]
    list [dict get $law step_max_code] [format %.3f [dict get $law step_max_pct]]
} -result {10 -0.700}

test code-law-garbled {a sweep holding no number fails} -body {
    set frequencies [hyperbolic]
    lset frequencies 5 nan
    modelfit::code_law $frequencies
} -returnCodes error -result {modelfit: code sweep holds nan, no frequency}

# Model source
# OpenVAF compiles these operators and gets them wrong, so the model must use none.
test model-continuous {the model uses no event or discontinuous operator} -body {
    set handle [open $model r]
    set text [regsub -all {//[^\n]*} [read $handle] ""]
    close $handle
    list [regexp -all -inline {\m(cross|above|timer|transition|slew|idtmod|absdelay|last_crossing|laplace_\w+|zi_\w+)\s*\(|@} $text] \
        [regexp {ddt\s*\(\s*V\s*\(\s*phase\s*\)\s*\)} $text]
} -result {{} 1}

test model-compiles {OpenVAF compiles the model} -body {
    if {[auto_execok openvaf] eq ""} {
        error "openvaf is not installed"
    }
    set handle [file tempfile path .osdi]
    close $handle
    set status [catch {exec openvaf $model -o $path 2>@1} message]
    set size [file size $path]
    file delete $path
    if {$status} {
        error $message
    }
    expr {$size > 0}
} -result 1

test model-defaults {the model's defaults are the fit script's} -body {
    set handle [open $model r]
    set text [read $handle]
    close $handle
    set differ {}
    dict for {name value} $modelfit::defaults {
        if {![regexp "parameter real $name = (\[^ ;\]+)" $text -> written] || $written != $value} {
            lappend differ $name
        }
    }
    set differ
} -result {}

cleanupTests
