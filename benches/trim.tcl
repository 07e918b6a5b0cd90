#!/usr/bin/env tclsh
# Production trim on the transistors, then the trimmed frequency over supply and temperature

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts fgic.tcl]
source [file join $root scripts trim.tcl]
foreach library {measure decks start toggles} {
    source [file join $root benches lib $library.tcl]
}

# Loosen the tolerance to reltol=1e-3, with gear integration
# The trim point is run again at reltol=1e-4 in the first sample of each corner,
# and the trimmed error's bar of 2% allows 0.1% of numerical error. Trapezoidal
# integration at reltol=1e-3 reads the period about 0.4% long, and gear within
# 0.03% of both at reltol=1e-4.
lappend start::options ".option method=gear reltol=1e-3"

# Target of the one-point trim at 1.2 V and 27 C
# The trim aims above 20 MHz by the centring offset of the typical curve over
# supply and temperature, so that its highest and lowest points split evenly about
# 20 MHz. The offset is -(high + low) / 2 about the trim point in the typical
# corner's nominal run, which prints it as centring_pct: 0.4173% in
# `signoff sim signoff/andolin.toml trim --corner typical --samples 0` on the
# tree with the shared trim code complements.
set centring_pct 0.42
set target [expr {20e6 * (1.0 + $centring_pct / 100.0)}]

# Periods measured at the trim point, by code, which size the later runs
set trim_periods [dict create]

# Size a run from the periods measured so far, or leave it to the corner's law
# The corner's law holds no mismatch, so it sizes a run with 0.4 periods and 10 ns
# to spare. Once the trim point has a measured code, the next code there is sized
# from it through the law's ratio of the two periods, with 3% to spare, and from
# the line through two measured codes with 2%. A point of the grid is sized from
# the trimmed code's period at the trim point with 3% to spare, above the 2% by
# which the trimmed_frequency row lets a point stray from 20 MHz. A run that still
# ends short is run again, longer.
proc sizing {vdd temp code} {
    global trim_periods
    set known [dict keys $trim_periods]
    if {$vdd != 1.2 || $temp != 27} {
        if {[dict exists $trim_periods $code]} {
            return [list [dict get $trim_periods $code] 0.03]
        }
        return {}
    }
    if {[llength $known] >= 2} {
        lassign $known first second
        set period_first [dict get $trim_periods $first]
        set period_second [dict get $trim_periods $second]
        set period [expr {$period_first + ($period_second - $period_first) * ($code - $first) / double($second - $first)}]
        return [list $period 0.02]
    }
    if {[llength $known] == 1} {
        set first [lindex $known 0]
        set period [expr {[dict get $trim_periods $first] * [start::period $code] / [start::period $first]}]
        return [list $period 0.03]
    }
    return {}
}

# Run one code once, saving the sequence and both references beside the clock
proc waves {vdd temp code} {
    global wave_cache trim_periods
    set key "$vdd $temp $code"
    if {![info exists wave_cache($key)]} {
        set wave_cache($key) [start::clock_waves "osc_[start::tag $vdd $temp]_code$code" $vdd $temp $code {} \
            [list v(clk) {*}[toggles::vectors]] [sizing $vdd $temp $code]]
        if {$vdd == 1.2 && $temp == 27} {
            dict set trim_periods $code [expr {1.0 / [start::window_frequency [lindex $wave_cache($key) 0] $vdd]}]
        }
    }
    return $wave_cache($key)
}

proc frequency {vdd temp code} {
    return [start::window_frequency [lindex [waves $vdd $temp $code] 0] $vdd]
}

# Trim at 1.2 V and 27 C
puts "trim: corner [decks::environment SIGNOFF_CORNER], target [format %.6g $target] Hz"
set code [trim::predict {frequency 1.2 27} $target]
puts "code = $code"

# Measure the trimmed frequency, the sequence and both references over supply and temperature
set errors {}
set drift {}
foreach vdd {1.08 1.2 1.32} {
    foreach temp {-40 27 125} {
        set tag [start::tag $vdd $temp]
        set value [frequency $vdd $temp $code]
        puts [format "f_%s_mhz = %.6f" $tag [expr {$value * 1e-6}]]
        lappend errors [expr {100.0 * ($value / 20e6 - 1.0)}]

        set toggled [toggles::measure [toggles::sort [lrange [waves $vdd $temp $code] 1 end]] $vdd]
        set point [dict create temp $temp]
        foreach {name key} {td delays vref_open vref_opens vref_cross vref_crosses vb vb_errors} {
            dict set point $name [toggles::mean [dict get $toggled $key]]
        }
        puts [format "td_%s_ns = %.4f" $tag [expr {[dict get $point td] * 1e9}]]
        dict set drift $tag $point
    }
}

# Drift of t_d after a straight line in temperature, and of both references from 1.2 V and 27 C
set points {}
dict for {tag point} $drift {
    lappend points [dict get $point temp] [dict get $point td]
}
lassign [measure::line $points] intercept slope
set residuals [lmap {temp td} $points {expr {$td - $intercept - $slope * $temp}}]
puts [format "td_slope_ps_k = %.4f" [expr {$slope * 1e12}]]
puts [format "td_drift_ps = %.3f" [expr {([tcl::mathfunc::max {*}$residuals] - [tcl::mathfunc::min {*}$residuals]) * 1e12}]]
set reference [dict get $drift [start::tag 1.2 27]]
foreach {figure names} {vref_drift_mv {vref_open vref_cross} vb_drift_mv {vb}} {
    set worst 0.0
    dict for {tag point} $drift {
        foreach name $names {
            set worst [expr {max($worst, abs([dict get $point $name] - [dict get $reference $name]))}]
        }
    }
    puts [format "%s = %.4f" $figure [expr {$worst * 1e3}]]
}
lassign [measure::worst $errors 0.0] worst

# Centre of the trimmed curve about the trim point, for the production trim's target
set trimmed [frequency 1.2 27 $code]
set offsets {}
foreach vdd {1.08 1.2 1.32} {
    foreach temp {-40 27 125} {
        lappend offsets [expr {100.0 * ([frequency $vdd $temp $code] / $trimmed - 1.0)}]
    }
}
set centring [expr {-([tcl::mathfunc::max {*}$offsets] + [tcl::mathfunc::min {*}$offsets]) / 2.0}]
puts [format "centring_pct = %.4f" $centring]

# Rerun the trim point at a tenth of the tolerance for the numerical error
# Only the first sample of a corner does this, since the error does not depend on
# the mismatch draw.
if {![regexp {_sample_(\d+)$} [decks::environment SIGNOFF_DIR] -> sample] || $sample == 1} {
    puts "trim: code $code at 1.2 V and 27 C at reltol=1e-4"
    set tight [start::frequency tight 1.2 27 $code [list ".option reltol=1e-4"]]
    puts [format "numerical_error_pct = %.5f" [expr {100.0 * abs([frequency 1.2 27 $code] / $tight - 1.0)}]]
}
puts [format "freq_error_pct = %.4f" [expr {abs($worst)}]]
puts [format "freq_error_signed_pct = %.4f" $worst]
