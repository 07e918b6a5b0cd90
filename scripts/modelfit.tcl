#!/usr/bin/env tclsh
# Model parameter fit

source [file join [file dirname [file normalize [info script]]] fgic.tcl]

namespace eval modelfit {
    # Parameters of model/andolin.va, in the order of its .model card
    variable names {
        c_r c_th c_u w0 w1 w2 w3 w4 w5 w6 c_eff v_os r tc1 tc2 r_vdd
        t_d t_d_vdd t_d_temp t_d_vdd2 t_d_temp2 t_d_vdd_temp t_d_code
    }

    # Defaults of model/andolin.va
    # The array is the circuit's own, 233, 329 and 1 units of the 2 x 2 um
    # cap_cmim. R and its coefficients are the resistor bench's at typical, from
    # its ends at -40 and 125 C. C_eff gives the period slope of 0.1747 ns a code
    # that the typical .ic starts use, and t_d is the timing bench's figure at
    # code 64, typical, rising 2.6 ps/K (Design notes, "Temperature slope from
    # the delay").
    variable defaults {
        c_r 1.47256e-12 c_th 2.07928e-12 c_u 6.32e-15
        w0 1.0 w1 2.0 w2 4.0 w3 8.0 w4 16.0 w5 32.0 w6 64.0 c_eff 2.042e-12 v_os 0.0
        r 9965.46 tc1 -109.6e-6 tc2 0.576e-6 r_vdd 0.0
        t_d 2.4167e-9 t_d_vdd 0.0 t_d_temp 2.6e-12 t_d_vdd2 0.0 t_d_temp2 0.0 t_d_vdd_temp 0.0
        t_d_code 0.0
    }

    # Expansion point of the supply and temperature terms, as in the model
    variable vdd_nominal 1.2
    variable temp_nominal 27.0

    # Scales that keep the least-squares columns near unity
    variable vdd_scale 0.1
    variable temp_scale 100.0
    variable code_scale 100.0

    variable bits 7
}

# Trim units that a code puts on the gate, each bit by its own weight
proc modelfit::units {parameters code} {
    variable bits
    set units 0.0
    for {set bit 0} {$bit < $bits} {incr bit} {
        if {($code >> $bit) & 1} {
            set units [expr {$units + [dict get $parameters w$bit]}]
        }
    }
    return $units
}

# Half period and frequency of the model's law
proc modelfit::frequency {parameters code vdd temp {vref 0.4}} {
    variable names
    variable vdd_nominal
    variable temp_nominal
    foreach name $names {
        set $name [dict get $parameters $name]
    }
    set dvdd [expr {$vdd - $vdd_nominal}]
    set dtemp [expr {$temp - $temp_nominal}]
    set reference [expr {max($vref, 1e-3)}]
    set resistance [expr {$r * (1.0 + $tc1 * $dtemp + $tc2 * $dtemp * $dtemp + $r_vdd * $dvdd)}]
    set current [expr {$reference / $resistance}]
    set delay [expr {$t_d + $t_d_vdd * $dvdd + $t_d_temp * $dtemp + $t_d_vdd2 * $dvdd * $dvdd
        + $t_d_temp2 * $dtemp * $dtemp + $t_d_vdd_temp * $dvdd * $dtemp + $t_d_code * $code}]
    set units [units $parameters $code]
    set half [expr {$c_eff * ($reference * ($c_th - $units * $c_u) / $c_r + $v_os) / $current + $delay}]
    return [expr {0.5 / $half}]
}

# Check one number of the block results
proc modelfit::value {text where} {
    if {![string is double -strict $text] || [catch {expr {abs($text) < 1e300}} finite] || !$finite} {
        error "modelfit: $where: $text is no number"
    }
    return [expr {double($text)}]
}

# Read the block results
# Each line is a name and its figures: vref VALUE and c_eff VALUE once,
# swing CODE LAW MEASURED for each code whose threshold swing was measured,
# current VDD TEMP VALUE for each point of the current's grid and
# t_d VDD TEMP CODE VALUE for each point of the delay's.
proc modelfit::read_results {path} {
    if {![file exists $path]} {
        error "modelfit: no block results $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set results [dict create current {} t_d {} swing {}]
    set seen [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim [regsub {#.*} $line ""]]
        if {$line eq ""} continue
        set fields [regexp -all -inline {\S+} $line]
        set name [lindex $fields 0]
        set where "[file tail $path] line $number"
        switch -- $name {
            vref - c_eff {
                if {[llength $fields] != 2} {
                    error "modelfit: $where: $name takes one value: $line"
                }
                if {[dict exists $results $name]} {
                    error "modelfit: $where: $name is given twice"
                }
                set value [value [lindex $fields 1] "$where, $name"]
                if {$value <= 0} {
                    error "modelfit: $where: $name must be positive: $line"
                }
                dict set results $name $value
            }
            swing {
                if {[llength $fields] != 4} {
                    error "modelfit: $where: swing takes a code, the law's swing and the measured one: $line"
                }
                lassign [lmap field [lrange $fields 1 3] {value $field "$where, swing"}] code law measured
                if {$code != round($code) || $code < 0 || $code > 127} {
                    error "modelfit: $where: swing at code [lindex $fields 1], which is no trim code"
                }
                set point [format "swing %d" [expr {round($code)}]]
                if {[dict exists $seen $point]} {
                    error "modelfit: $where: the swing at code [expr {round($code)}] is given twice"
                }
                dict set seen $point 1
                if {$law <= 0 || $measured <= 0} {
                    error "modelfit: $where: a swing must be positive: $line"
                }
                dict lappend results swing [list [expr {round($code)}] $law $measured]
            }
            current {
                if {[llength $fields] != 4} {
                    error "modelfit: $where: current takes a supply, a temperature and a value: $line"
                }
                lassign [lmap field [lrange $fields 1 3] {value $field "$where, current"}] vdd temp value
                set point [format "current %.6g %.6g" $vdd $temp]
                if {[dict exists $seen $point]} {
                    error "modelfit: $where: current at [format "%g V and %g C" $vdd $temp] is given twice"
                }
                dict set seen $point 1
                if {$value <= 0} {
                    error "modelfit: $where: the current must be positive: $line"
                }
                dict lappend results current [list $vdd $temp $value]
            }
            t_d {
                if {[llength $fields] != 5} {
                    error "modelfit: $where: t_d takes a supply, a temperature, a code and a value: $line"
                }
                lassign [lmap field [lrange $fields 1 4] {value $field "$where, t_d"}] vdd temp code value
                if {$code != round($code) || $code < 0 || $code > 127} {
                    error "modelfit: $where: t_d at code [lindex $fields 3], which is no trim code"
                }
                set point [format "t_d %.6g %.6g %d" $vdd $temp [expr {round($code)}]]
                if {[dict exists $seen $point]} {
                    error "modelfit: $where: t_d at [format "%g V, %g C and code %d" $vdd $temp [expr {round($code)}]] is given twice"
                }
                dict set seen $point 1
                if {$value < 0} {
                    error "modelfit: $where: t_d must not be negative: $line"
                }
                dict lappend results t_d [list $vdd $temp [expr {round($code)}] $value]
            }
            default {
                error "modelfit: $where: unknown block result $name"
            }
        }
    }
    foreach name {vref c_eff} {
        if {![dict exists $results $name]} {
            error "modelfit: [file tail $path] holds no $name"
        }
    }
    foreach name {swing current t_d} {
        if {[llength [dict get $results $name]] == 0} {
            error "modelfit: [file tail $path] holds no $name points"
        }
    }
    return $results
}

# Solve the least-squares problem rows * x = values by its normal equations
proc modelfit::least_squares {rows values what} {
    set size [llength [lindex $rows 0]]
    if {[llength $rows] < $size} {
        error "modelfit: $what needs at least $size points, got [llength $rows]"
    }

    # Form the normal equations
    set matrix {}
    for {set i 0} {$i < $size} {incr i} {
        set line {}
        for {set j 0} {$j <= $size} {incr j} {
            set sum 0.0
            foreach row $rows value $values {
                set right [expr {$j < $size ? [lindex $row $j] : $value}]
                set sum [expr {$sum + [lindex $row $i] * $right}]
            }
            lappend line $sum
        }
        lappend matrix $line
    }
    set largest 0.0
    for {set i 0} {$i < $size} {incr i} {
        set largest [expr {max($largest, abs([lindex $matrix $i $i]))}]
    }

    # Eliminate with partial pivoting
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set i [expr {$column + 1}]} {$i < $size} {incr i} {
            if {abs([lindex $matrix $i $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $i
            }
        }
        if {abs([lindex $matrix $pivot $column]) <= 1e-12 * $largest} {
            error "modelfit: the points do not fix every term of $what"
        }
        set swap [lindex $matrix $column]
        lset matrix $column [lindex $matrix $pivot]
        lset matrix $pivot $swap
        for {set i [expr {$column + 1}]} {$i < $size} {incr i} {
            set factor [expr {[lindex $matrix $i $column] / [lindex $matrix $column $column]}]
            for {set j $column} {$j <= $size} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] - $factor * [lindex $matrix $column $j]}]
            }
        }
    }

    # Substitute back
    set solution [lrepeat $size 0.0]
    for {set i [expr {$size - 1}]} {$i >= 0} {incr i -1} {
        set sum [lindex $matrix $i $size]
        for {set j [expr {$i + 1}]} {$j < $size} {incr j} {
            set sum [expr {$sum - [lindex $matrix $i $j] * [lindex $solution $j]}]
        }
        lset solution $i [expr {$sum / [lindex $matrix $i $i]}]
    }
    return $solution
}

# Distinct values of one column of a grid
proc modelfit::distinct {points column} {
    return [llength [lsort -unique -real [lmap point $points {lindex $point $column}]]]
}

# Whether the grid holds two supplies at each of two temperatures
# Only then does it fix the cross term of supply and temperature.
proc modelfit::crossed {points} {
    set supplies [dict create]
    foreach point $points {
        dict set supplies [format %.6g [lindex $point 1]] [format %.6g [lindex $point 0]] 1
    }
    set rows 0
    dict for {temp vdds} $supplies {
        if {[dict size $vdds] >= 2} {
            incr rows
        }
    }
    return [expr {$rows >= 2}]
}

# Values of a fitted linear law at each row
proc modelfit::evaluate {rows coefficients} {
    return [lmap row $rows {
        set sum 0.0
        foreach term $row coefficient $coefficients {
            set sum [expr {$sum + $term * $coefficient}]
        }
        set sum
    }]
}

# Scaled supply and temperature of a grid point
proc modelfit::offsets {vdd temp} {
    variable vdd_nominal
    variable temp_nominal
    variable vdd_scale
    variable temp_scale
    return [list [expr {($vdd - $vdd_nominal) / $vdd_scale}] [expr {($temp - $temp_nominal) / $temp_scale}]]
}

# Fit a linear law over the terms that the grid supports
# terms holds each parameter's name, whether the grid fixes it, its column as
# an expression in v, x and c, and its scale. The others are held at zero.
proc modelfit::fit_terms {points values terms what} {
    variable code_scale
    set used {}
    set held {}
    foreach {name supported column scale} $terms {
        if {$supported} {
            lappend used $name $column $scale
        } else {
            lappend held $name
        }
    }
    set rows {}
    foreach point $points {
        lassign $point vdd temp
        lassign [offsets $vdd $temp] v x
        set c [expr {[llength $point] > 3 ? [lindex $point 2] / $code_scale : 0.0}]
        lappend rows [lmap {name column scale} $used {expr $column}]
    }
    set coefficients [least_squares $rows $values $what]
    set fit [dict create]
    foreach {name column scale} $used coefficient $coefficients {
        dict set fit $name [expr {$coefficient / $scale}]
    }
    foreach name $held {
        dict set fit $name 0.0
    }
    return [list $fit $rows $values $coefficients $held]
}

# Fit the measured threshold swing as gain * (law + v_os)
# Two codes or more fix the offset, and one code only the gain, with v_os held
# at zero.
proc modelfit::fit_threshold {points} {
    set codes [llength [lsort -unique -integer [lmap point $points {lindex $point 0}]]]
    set rows [lmap point $points {
        if {$codes >= 2} {list [lindex $point 1] 1.0} else {list [lindex $point 1]}
    }]
    set values [lmap point $points {lindex $point 2}]
    set coefficients [least_squares $rows $values "the threshold swing"]
    lassign $coefficients gain offset
    if {$codes < 2} {
        set offset 0.0
    }
    set worst 0.0
    foreach value $values law [evaluate $rows $coefficients] {
        set worst [expr {max($worst, abs($value - $law))}]
    }
    return [list $gain [expr {$offset / $gain}] $worst [expr {$codes < 2}]]
}

# Fit VREF / I = r * (1 * dT + tc2 * dT^2 + r_vdd * dV)
# A temperature term needs two temperatures, its square three, and the supply
# term two supplies.
proc modelfit::fit_resistance {vref points} {
    variable vdd_scale
    variable temp_scale
    set supplies [distinct $points 0]
    set temperatures [distinct $points 1]
    set terms [list \
        r 1 {1.0} 1.0 \
        tc1 [expr {$temperatures >= 2}] {$x} $temp_scale \
        tc2 [expr {$temperatures >= 3}] {$x * $x} [expr {$temp_scale * $temp_scale}] \
        r_vdd [expr {$supplies >= 2}] {$v} $vdd_scale]
    set values [lmap point $points {expr {$vref / [lindex $point 2]}}]
    lassign [fit_terms $points $values $terms "the resistance law"] fit rows values coefficients held
    set base [dict get $fit r]
    foreach name {tc1 tc2 r_vdd} {
        dict set fit $name [expr {[dict get $fit $name] / $base}]
    }

    # Worst residual in percent of R
    set worst 0.0
    foreach value $values law [evaluate $rows $coefficients] {
        set worst [expr {max($worst, abs($value / $law - 1.0))}]
    }
    return [list $fit [expr {100.0 * $worst}] $held]
}

# Fit t_d as a polynomial in supply, temperature and code
# Each supply and temperature term needs as many distinct values as its order
# plus one, the cross term two supplies at each of two temperatures, and the
# code term two codes.
proc modelfit::fit_delay {points} {
    variable vdd_scale
    variable temp_scale
    variable code_scale
    set supplies [distinct $points 0]
    set temperatures [distinct $points 1]
    set codes [distinct $points 2]
    set terms [list \
        t_d 1 {1.0} 1.0 \
        t_d_vdd [expr {$supplies >= 2}] {$v} $vdd_scale \
        t_d_temp [expr {$temperatures >= 2}] {$x} $temp_scale \
        t_d_vdd2 [expr {$supplies >= 3}] {$v * $v} [expr {$vdd_scale * $vdd_scale}] \
        t_d_temp2 [expr {$temperatures >= 3}] {$x * $x} [expr {$temp_scale * $temp_scale}] \
        t_d_vdd_temp [crossed $points] {$v * $x} [expr {$vdd_scale * $temp_scale}] \
        t_d_code [expr {$codes >= 2}] {$c} $code_scale]
    set values [lmap point $points {lindex $point 3}]
    lassign [fit_terms $points $values $terms "the t_d polynomial"] fit rows values coefficients held

    # Worst residual in seconds
    set worst 0.0
    foreach value $values law [evaluate $rows $coefficients] {
        set worst [expr {max($worst, abs($value - $law))}]
    }
    return [list $fit $worst $held]
}

# Read C_R, C_TH, C_U and each bit's weight from the comparator's netlist
# C_U is the seven trim inputs' total over 127, and each bit's weight is its own
# coupling in units of C_U, so a bit drawn with the wrong count shows in the
# model's code law. The worst bit's weight error is returned as well.
proc modelfit::capacitors {netlist {subckt fgcomp} {node fg}} {
    variable bits
    set inputs [list ramp th]
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend inputs t$bit
    }
    lassign [fgic::subckt [fgic::read_netlist $netlist] $subckt] ports body
    set couplings [fgic::couplings $body $node]
    fgic::require $couplings $inputs

    set units 0.0
    for {set bit 0} {$bit < $bits} {incr bit} {
        set units [expr {$units + [dict get $couplings t$bit]}]
    }
    set unit [expr {$units / ((1 << $bits) - 1)}]
    set worst 0.0
    for {set bit 0} {$bit < $bits} {incr bit} {
        set error [expr {[dict get $couplings t$bit] / ((1 << $bit) * $unit) - 1.0}]
        if {abs($error) > abs($worst)} {
            set worst $error
        }
    }
    set capacitance [dict create c_r [dict get $couplings ramp] c_th [dict get $couplings th] c_u $unit]
    for {set bit 0} {$bit < $bits} {incr bit} {
        dict set capacitance w$bit [expr {[dict get $couplings t$bit] / $unit}]
    }
    return [list $capacitance [expr {abs($worst) < 1e-12 ? 0.0 : 100.0 * $worst}]]
}

# Fit every parameter from the block results and the netlist's array
# The card's C_eff is the ramp's own times the threshold's gain, the measured
# swing over the law's, and v_os the swing's offset, so that the law's ramp time
# is the circuit's.
proc modelfit::fit {results netlist {subckt fgcomp}} {
    variable names
    lassign [capacitors $netlist $subckt] capacitance bit_error
    puts [format "modelfit: array C_R %.2f, C_TH %.2f units of C_U = %.4g F, worst bit weight %+.3f%%" \
        [expr {[dict get $capacitance c_r] / [dict get $capacitance c_u]}] \
        [expr {[dict get $capacitance c_th] / [dict get $capacitance c_u]}] [dict get $capacitance c_u] $bit_error]

    lassign [fit_resistance [dict get $results vref] [dict get $results current]] resistance residual held
    puts [format "modelfit: R %.5g Ohm, TC1 %.4g ppm/K, TC2 %.4g ppm/K2, supply %.4g %%/V, residual %.4f%%" \
        [dict get $resistance r] [expr {[dict get $resistance tc1] * 1e6}] \
        [expr {[dict get $resistance tc2] * 1e6}] [expr {[dict get $resistance r_vdd] * 100}] $residual]
    if {[llength $held] > 0} {
        puts "modelfit: the current's grid does not fix [join $held {, }], held at zero"
    }

    lassign [fit_delay [dict get $results t_d]] delay worst held
    puts [format "modelfit: t_d %.5g ns, %.4g ps/V, %.4g ps/K, %.4g ps/code, residual %.3f ps" \
        [expr {[dict get $delay t_d] * 1e9}] [expr {[dict get $delay t_d_vdd] * 1e12}] \
        [expr {[dict get $delay t_d_temp] * 1e12}] [expr {[dict get $delay t_d_code] * 1e12}] \
        [expr {$worst * 1e12}]]
    if {[llength $held] > 0} {
        puts "modelfit: the t_d grid does not fix [join $held {, }], held at zero"
    }

    lassign [fit_threshold [dict get $results swing]] gain offset worst held
    set c_eff [expr {[dict get $results c_eff] * $gain}]
    puts [format "modelfit: C_eff %.5g pF, the ramp's %.5g pF times the threshold's gain %.5f" [expr {$c_eff * 1e12}] \
        [expr {[dict get $results c_eff] * 1e12}] $gain]
    puts [format "modelfit: threshold offset %.4f mV at the ramp, residual %.4f mV" [expr {$offset * 1e3}] [expr {$worst * 1e3}]]
    if {$held} {
        puts "modelfit: the swing at one code does not fix v_os, held at zero"
    }
    set parameters [dict merge $capacitance $resistance $delay [dict create c_eff $c_eff v_os $offset]]
    return [dict create {*}[concat {*}[lmap name $names {list $name [dict get $parameters $name]}]]]
}

# Write the parameters as a .model card for model/andolin.va
proc modelfit::write_parameters {path name parameters source} {
    variable names
    set handle [open $path w]
    puts $handle "* Andolin model parameters, $name"
    puts $handle "* Generated by scripts/modelfit.tcl from $source. Rerun it rather than edit this file."
    puts $handle ".model $name andolin"
    foreach {first second} $names {
        set line "+ $first=[format %.10g [dict get $parameters $first]]"
        if {$second ne ""} {
            append line " $second=[format %.10g [dict get $parameters $second]]"
        }
        puts $handle $line
    }
    close $handle
    puts "modelfit: wrote $path"
}

# Read a .model card back into the model name and its parameters
proc modelfit::read_parameters {path} {
    variable names
    if {![file exists $path]} {
        error "modelfit: no parameter set $path"
    }
    set lines [fgic::read_netlist $path]
    set cards [lsearch -all -inline -regexp $lines {(?i)^\.model\s}]
    if {[llength $cards] != 1} {
        error "modelfit: $path holds [llength $cards] .model cards, not one"
    }
    set words [regexp -all -inline {\S+} [regsub -all {\s*=\s*} [lindex $cards 0] =]]
    if {[string tolower [lindex $words 2]] ne "andolin"} {
        error "modelfit: $path is no andolin .model card"
    }
    set parameters [dict create]
    foreach word [lrange $words 3 end] {
        if {![regexp {^(\w+)=(.+)$} $word -> key text]} {
            error "modelfit: $path: $word is no parameter"
        }
        if {[catch {fgic::number $text} number]} {
            error "modelfit: [file tail $path]: $key=$text is no number"
        }
        dict set parameters [string tolower $key] $number
    }
    foreach name $names {
        if {![dict exists $parameters $name]} {
            error "modelfit: $path gives no $name"
        }
    }
    return [list [lindex $words 1] $parameters]
}

# Largest step and nonlinearity of a code sweep, the code being the list index
# The period law is linear in the code, T = a * (N - code), so the nonlinearity
# is each period's distance from the best line, in steps a.
proc modelfit::code_law {frequencies {target 20e6}} {
    if {[llength $frequencies] < 3} {
        error "modelfit: a code sweep needs at least three codes"
    }
    set periods [lmap frequency $frequencies {
        if {[catch {value $frequency "code sweep"} number] || $number <= 0} {
            error "modelfit: code sweep holds $frequency, no frequency"
        }
        expr {1.0 / $number}
    }]
    set rows {}
    set codes {}
    for {set code 0} {$code < [llength $periods]} {incr code} {
        lappend rows [list 1.0 [expr {$code / 100.0}]]
        lappend codes $code
    }
    lassign [least_squares $rows $periods "the period law"] intercept slope
    set step [expr {-$slope / 100.0}]
    if {$step <= 0} {
        error "modelfit: the period does not fall with the code"
    }

    # Worst distance from the line and worst step against its mean
    set inl 0.0
    foreach period $periods law [evaluate $rows [list $intercept $slope]] {
        set inl [expr {max($inl, abs($period - $law) / $step)}]
    }
    set dnl 0.0
    set largest 0.0
    set largest_code {}
    for {set code 1} {$code < [llength $periods]} {incr code} {
        set previous [lindex $periods [expr {$code - 1}]]
        set period [lindex $periods $code]
        set dnl [expr {max($dnl, abs(($previous - $period) / $step - 1.0))}]
        set relative [expr {100.0 * ($previous / $period - 1.0)}]
        if {$largest_code eq "" || abs($relative) > abs($largest)} {
            set largest $relative
            set largest_code $code
        }
    }
    set ends [expr {$intercept / $step}]
    return [dict create step_max_pct $largest step_max_code $largest_code inl_lsb $inl dnl_lsb $dnl \
        n_minus_top [expr {$ends - ([llength $periods] - 1)}] \
        code_target [expr {$ends - 1.0 / ($target * $step)}]]
}

# Fit from the command line and write the .model card
proc modelfit::main {arguments} {
    set options [dict create -subckt fgcomp -name andolin_fit]
    foreach {key value} $arguments {
        if {$key ni {-results -netlist -out -name -subckt}} {
            error "modelfit: unknown option $key"
        }
        dict set options $key $value
    }
    foreach key {-results -netlist -out} {
        if {![dict exists $options $key]} {
            error "modelfit: $key is required"
        }
    }
    puts "modelfit: reading [dict get $options -results]"
    set results [read_results [dict get $options -results]]
    set parameters [fit $results [dict get $options -netlist] [dict get $options -subckt]]
    write_parameters [dict get $options -out] [dict get $options -name] $parameters \
        "[file tail [dict get $options -results]] and the [dict get $options -subckt] array of\
        [file tail [dict get $options -netlist]]"
    return $parameters
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {modelfit::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
