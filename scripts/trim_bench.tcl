#!/usr/bin/env tclsh
# Production trim on the transistors, then the trimmed frequency over supply and temperature

set here [file dirname [file normalize [info script]]]
foreach library {measure fgic trim decks} {
    source [file join $here $library.tcl]
}

# Target of the one-point trim at 1.2 V and 27 C
# The trim aims above or below 20 MHz by the centring offset of the typical
# temperature curve, so that the resistor's curvature splits evenly about 20 MHz.
set centring_pct 0.0
set target [expr {20e6 * (1.0 + $centring_pct / 100.0)}]
set trim_vdd 1.2
set trim_temp 27
set stop_ns 600
set periods 5

set vref [decks::environment SIGNOFF_VREF]
set netlist [decks::environment SIGNOFF_NETLIST]
lassign [fgic::subckt [fgic::read_netlist $netlist] fgcomp] ports body
set couplings [fgic::couplings $body fg]
fgic::require $couplings {ramp th t0 t1 t2 t3 t4 t5 t6}

proc tag {vdd temp} {
    return [string map {. p - m} "${vdd}v_${temp}c"]
}

# Settle the V-to-I converter alone and read VB
proc bias {vdd temp} {
    global bias_cache
    set key "$vdd $temp"
    if {[info exists bias_cache($key)]} {
        return $bias_cache($key)
    }
    set deck [join [list [decks::preamble "V-to-I converter bias" $vdd $temp] \
        "VDD vdd 0 {vdd}" \
        "VREFIN vrefin 0 {vref}" \
        "RREF vrefin vref 1k" \
        "VENIN enin 0 pulse(0 {vdd} 10n 100p 100p 1 2)" \
        "XEN enin en vdd 0 driver" \
        "XBIAS vdd 0 vref en ira irb vb nbias ready vtoi" \
        "VRA ira 0 0.3" \
        "VRB irb 0 0.3" \
        ".tran 1n 1.5u" \
        ".meas tran vb_settled find v(vb) at=1.5u"] \n]
    set log [decks::run "bias_[tag $vdd $temp]" $deck]
    set bias_cache($key) [decks::value $log vb_settled]
    return $bias_cache($key)
}

# Write the .ic lines for half A just released with the given code
proc initial_conditions {vdd code vb} {
    global couplings vref
    set start [dict create ramp 0.0 th 0.0 ref 0.0 refb $vdd vss 0.0 vdd $vdd vb $vb]
    set refresh [dict create ramp 0.0 th $vref ref $vdd refb 0.0 vss 0.0 vdd $vdd vb $vb]
    for {set bit 0} {$bit < 7} {incr bit} {
        dict set start t$bit [expr {(($code >> $bit) & 1) * $vref}]
        dict set refresh t$bit 0.0
    }

    # Hold inner nodes at one voltage in both states, so that they cancel
    dict for {node value} $couplings {
        if {![dict exists $start $node]} {
            dict set start $node 0.0
            dict set refresh $node 0.0
        }
    }
    set q0 [fgic::charge $couplings $refresh $vb]
    set vfg [fgic::voltage $couplings $start $q0]
    return [list \
        [format ".ic v(xdut.xcompa.fg)=%.6f" $vfg] \
        ".ic v(xdut.rampa)=0" \
        ".ic v(xdut.pha)=$vdd v(xdut.phb)=0"]
}

# Measure the frequency of one code by interpolated crossings over five periods
proc frequency {vdd temp code} {
    global stop_ns periods frequency_cache
    set key "$vdd $temp $code"
    if {[info exists frequency_cache($key)]} {
        return $frequency_cache($key)
    }
    set vb [bias $vdd $temp]
    set name "osc_[tag $vdd $temp]_code$code"
    set deck [join [list [decks::preamble "Andolin trim measurement" $vdd $temp] \
        [decks::stimulus $code] \
        {*}[initial_conditions $vdd $code $vb] \
        ".control" \
        "save v(clk)" \
        "tran 50p ${stop_ns}n" \
        "wrdata $name.txt v(clk)" \
        ".endc"] \n]
    decks::run $name $deck
    set wave [measure::read_wave [file join [decks::environment SIGNOFF_DIR] $name.txt]]
    set first [lindex [measure::crossings $wave [expr {$vdd / 2.0}] rise] 0]
    if {$first eq ""} {
        error "no rising clock edge in $name"
    }
    set frequency_cache($key) [expr {1.0 / [measure::period $wave [expr {$vdd / 2.0}] $periods [expr {$first + 1e-12}]]}]
    return $frequency_cache($key)
}

# Trim at 1.2 V and 27 C
puts "trim: corner [decks::environment SIGNOFF_CORNER], target [format %.6g $target] Hz"
set code [trim::search [list frequency $trim_vdd $trim_temp] $target]
puts "code = $code"

# Measure the trimmed frequency over supply and temperature
set errors {}
foreach vdd {1.08 1.2 1.32} {
    foreach temp {-40 27 125} {
        set value [frequency $vdd $temp $code]
        set error_pct [expr {100.0 * ($value / 20e6 - 1.0)}]
        puts [format "f_%s_mhz = %.6f" [tag $vdd $temp] [expr {$value * 1e-6}]]
        lappend errors $error_pct
    }
}
lassign [measure::worst $errors 0.0] worst index
puts [format "freq_error_pct = %.4f" [expr {abs($worst)}]]
puts [format "freq_error_signed_pct = %.4f" $worst]
