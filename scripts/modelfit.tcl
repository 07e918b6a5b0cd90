#!/usr/bin/env tclsh
# Model parameter fit

source [file join [file dirname [file normalize [info script]]] fgic.tcl]

namespace eval modelfit {
    # Parameters of model/andolin.va, in the order of its .model card
    variable names {
        c_r c_th c_u c_eff r tc1 tc2 r_vdd
        t_d t_d_vdd t_d_temp t_d_vdd2 t_d_temp2 t_d_vdd_temp
    }

    # Defaults of model/andolin.va
    # The array is the circuit's own, 233, 329 and 1 units of the 2 x 2 um
    # cap_cmim. R and its coefficients are the resistor bench's at typical, from
    # its ends at -40 and 125 C. C_eff gives the period slope of 0.1747 ns a code
    # that the typical .ic starts use, and t_d is the timing bench's figure at
    # code 64, typical, rising 2.6 ps/K (Design notes, "Temperature slope from
    # the delay").
    variable defaults {
        c_r 1.47256e-12 c_th 2.07928e-12 c_u 6.32e-15 c_eff 2.042e-12
        r 9965.46 tc1 -109.6e-6 tc2 0.576e-6 r_vdd 0.0
        t_d 2.4167e-9 t_d_vdd 0.0 t_d_temp 2.6e-12 t_d_vdd2 0.0 t_d_temp2 0.0 t_d_vdd_temp 0.0
    }

    # Expansion point of the supply and temperature terms, as in the model
    variable vdd_nominal 1.2
    variable temp_nominal 27.0

    # Scales that keep the least-squares columns near unity
    variable vdd_scale 0.1
    variable temp_scale 100.0

    variable bits 7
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
        + $t_d_temp2 * $dtemp * $dtemp + $t_d_vdd_temp * $dvdd * $dtemp}]
    set half [expr {$c_eff * $reference * ($c_th - $code * $c_u) / ($c_r * $current) + $delay}]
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
# Each line is a name and its figures: vref VALUE, c_eff VALUE, and
# current VDD TEMP VALUE or t_d VDD TEMP VALUE for each grid point.
proc modelfit::read_results {path} {
    if {![file exists $path]} {
        error "modelfit: no block results $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set results [dict create current {} t_d {}]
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
            current - t_d {
                if {[llength $fields] != 4} {
                    error "modelfit: $where: $name takes a supply, a temperature and a value: $line"
                }
                lassign [lmap field [lrange $fields 1 3] {value $field "$where, $name"}] vdd temp value
                set point [format "%s %.6g %.6g" $name $vdd $temp]
                if {[dict exists $seen $point]} {
                    error "modelfit: $where: $name at [format "%g V and %g C" $vdd $temp] is given twice"
                }
                dict set seen $point 1
                if {$name eq "current" && $value <= 0} {
                    error "modelfit: $where: the current must be positive: $line"
                }
                if {$name eq "t_d" && $value < 0} {
                    error "modelfit: $where: t_d must not be negative: $line"
                }
                dict lappend results $name [list $vdd $temp $value]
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
    foreach name {current t_d} {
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

# Count the distinct supplies and temperatures of a grid
proc modelfit::spread {points what supplies temperatures} {
    set vdds [lsort -unique -real [lmap point $points {lindex $point 0}]]
    set temps [lsort -unique -real [lmap point $points {lindex $point 1}]]
    if {[llength $vdds] < $supplies || [llength $temps] < $temperatures} {
        error "modelfit: $what needs at least $supplies supplies and $temperatures temperatures,\
            got [llength $vdds] and [llength $temps]"
    }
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

# Fit VREF / I = r * (1 + tc1 * dT + tc2 * dT^2 + r_vdd * dV)
proc modelfit::fit_resistance {vref points} {
    variable vdd_scale
    variable temp_scale
    spread $points "the current" 2 3
    set rows {}
    set values {}
    foreach point $points {
        lassign $point vdd temp current
        lassign [offsets $vdd $temp] v x
        lappend rows [list 1.0 $x [expr {$x * $x}] $v]
        lappend values [expr {$vref / $current}]
    }
    set coefficients [least_squares $rows $values "the resistance law"]
    lassign $coefficients base linear square supply
    set fit [dict create r $base \
        tc1 [expr {$linear / $temp_scale / $base}] \
        tc2 [expr {$square / ($temp_scale * $temp_scale) / $base}] \
        r_vdd [expr {$supply / $vdd_scale / $base}]]

    # Worst residual in percent of R
    set worst 0.0
    foreach value $values law [evaluate $rows $coefficients] {
        set worst [expr {max($worst, abs($value / $law - 1.0))}]
    }
    return [list $fit [expr {100.0 * $worst}]]
}

# Fit t_d as a second-order polynomial in supply and temperature
proc modelfit::fit_delay {points} {
    variable vdd_scale
    variable temp_scale
    spread $points "t_d" 3 3
    set rows {}
    set values {}
    foreach point $points {
        lassign $point vdd temp delay
        lassign [offsets $vdd $temp] v x
        lappend rows [list 1.0 $v $x [expr {$v * $v}] [expr {$x * $x}] [expr {$v * $x}]]
        lappend values $delay
    }
    set coefficients [least_squares $rows $values "the t_d polynomial"]
    lassign $coefficients base supply linear supply_square square cross
    set fit [dict create t_d $base \
        t_d_vdd [expr {$supply / $vdd_scale}] \
        t_d_temp [expr {$linear / $temp_scale}] \
        t_d_vdd2 [expr {$supply_square / ($vdd_scale * $vdd_scale)}] \
        t_d_temp2 [expr {$square / ($temp_scale * $temp_scale)}] \
        t_d_vdd_temp [expr {$cross / ($vdd_scale * $temp_scale)}]]

    # Worst residual in seconds
    set worst 0.0
    foreach value $values law [evaluate $rows $coefficients] {
        set worst [expr {max($worst, abs($value - $law))}]
    }
    return [list $fit $worst]
}

# Read C_R, C_TH and C_U from the comparator's netlist
# C_U is the seven trim inputs' total over 127, so that the law holds exactly at
# codes 0 and 127. The worst bit's weight error against it is returned as well.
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
    return [list $capacitance [expr {abs($worst) < 1e-12 ? 0.0 : 100.0 * $worst}]]
}

# Fit every parameter from the block results and the netlist's array
proc modelfit::fit {results netlist {subckt fgcomp}} {
    variable names
    lassign [capacitors $netlist $subckt] capacitance bit_error
    puts [format "modelfit: array C_R %.2f, C_TH %.2f units of C_U = %.4g F, worst bit weight %+.3f%%" \
        [expr {[dict get $capacitance c_r] / [dict get $capacitance c_u]}] \
        [expr {[dict get $capacitance c_th] / [dict get $capacitance c_u]}] [dict get $capacitance c_u] $bit_error]

    lassign [fit_resistance [dict get $results vref] [dict get $results current]] resistance residual
    puts [format "modelfit: R %.5g Ohm, TC1 %.4g ppm/K, TC2 %.4g ppm/K2, supply %.4g %%/V, residual %.4f%%" \
        [dict get $resistance r] [expr {[dict get $resistance tc1] * 1e6}] \
        [expr {[dict get $resistance tc2] * 1e6}] [expr {[dict get $resistance r_vdd] * 100}] $residual]

    lassign [fit_delay [dict get $results t_d]] delay worst
    puts [format "modelfit: t_d %.5g ns, %.4g ps/V, %.4g ps/K, residual %.3f ps" \
        [expr {[dict get $delay t_d] * 1e9}] [expr {[dict get $delay t_d_vdd] * 1e12}] \
        [expr {[dict get $delay t_d_temp] * 1e12}] [expr {$worst * 1e12}]]

    puts [format "modelfit: C_eff %.5g pF" [expr {[dict get $results c_eff] * 1e12}]]
    set parameters [dict merge $capacitance $resistance $delay [dict create c_eff [dict get $results c_eff]]]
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
