#!/usr/bin/env tclsh
# Period jitter estimate at the run's corner

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts fgic.tcl]
foreach library {measure jitter decks start} {
    source [file join $root benches lib $library.tcl]
}

set vdd [decks::environment SIGNOFF_VDD]
set temp [decks::environment SIGNOFF_TEMP]
set kelvin [expr {$temp + 273.15}]
set folder [decks::environment SIGNOFF_DIR]
set code 64
set low 1e3
set high 1e10

# Take the slopes at the crossing from a transient
puts "jitter: transient at code $code"
lassign [start::run slopes $vdd $temp $code {v(clk) v(xdut.xcompa.fg) v(xdut.vb) v(xdut.xcompa.out) v(xdut.rampa)}] \
    clock gate bias output ramp
set difference {}
foreach {time value} $gate {other_time other} $bias {
    lappend difference $time [expr {$value - $other}]
}
set edges [measure::crossings $clock [expr {$vdd / 2.0}] rise]
set falls [measure::crossings $clock [expr {$vdd / 2.0}] fall]
if {[llength $edges] < 3 || [llength $falls] < 3} {
    error "jitter: too few clock edges for the slopes"
}
set half [expr {([lindex $edges end] - [lindex $edges end-1]) / 2.0}]

# Half A is active from a falling clock edge; skip its refresh and driver steps
set cross [lindex [measure::crossings $difference 0.0 rise [expr {[lindex $falls end-1] + 5e-9}]] 0]
if {$cross eq ""} {
    error "jitter: the floating gate never crosses VB in the last period"
}
set ramp_slope [expr {([measure::value_at $ramp [expr {$cross + 0.5e-9}]] - [measure::value_at $ramp [expr {$cross - 0.5e-9}]]) / 1e-9}]
set output_slope [expr {abs([measure::value_at $output [expr {$cross + 50e-12}]] - [measure::value_at $output [expr {$cross - 50e-12}]]) / 100e-12}]
puts [format "ramp_slope_mv_ns = %.4f" [expr {$ramp_slope * 1e-6}]]
puts [format "output_slope_mv_ns = %.4f" [expr {$output_slope * 1e-6}]]

# Find the pair's balance by a DC sweep, then take the first stage's output noise there
puts "jitter: comparator noise"
set deck [join [list [decks::preamble "Comparator noise at balance" $vdd $temp] \
    ".option sparse" \
    {*}[decks::bias] \
    "XCOMP vdd 0 0 0 0 0 0 0 0 0 0 vb nbias 0 vdd vdd trip fgcomp" \
    "* FG is held by this source, its DC path for the sweep and the noise run" \
    "VFG xcomp.fg 0 dc 0.5 ac 1" \
    ".control" \
    "dc VFG 0.2 0.9 0.5m" \
    "meas dc balance when v(xcomp.out)=v(xcomp.dio)" \
    "alter VFG dc=\$&balance" \
    "noise v(xcomp.out) VFG dec 50 $low $high" \
    "setplot noise1" \
    "wrdata comparator_noise.txt onoise_spectrum" \
    ".endc"] \n]
decks::run comparator_noise $deck
set comparator [jitter::rms [jitter::read_spectrum [file join $folder comparator_noise.txt]] $low $high]

# Take the ramp current noise into a held ramp
puts "jitter: ramp current noise"
set deck [join [list [decks::preamble "Ramp current noise" $vdd $temp] \
    ".option sparse" \
    "VDD vdd 0 {vdd}" \
    "VREFIN vrefin 0 dc {vref} ac 1" \
    "RREF vrefin vref 1k" \
    "XBIAS vdd 0 vref vdd ira irb vb nbias ready vtoi" \
    "VRA ira 0 0.3" \
    "VRB irb 0 0.3" \
    "* A noiseless probe turns the ramp current into a voltage, 1 V per A" \
    "HPROBE probe 0 VRA 1" \
    ".control" \
    "op" \
    "let ramp_current = abs(i(VRA))" \
    "print ramp_current" \
    "noise v(probe) VREFIN dec 50 $low $high" \
    "setplot noise1" \
    "wrdata ramp_noise.txt onoise_spectrum" \
    ".endc"] \n]
set log [decks::run ramp_noise $deck]
set current [decks::value $log ramp_current]
set effective [expr {$current / $ramp_slope}]
set ramp_noise [jitter::integrated_current [jitter::read_spectrum [file join $folder ramp_noise.txt]] $effective $half $low $high]

# Take the sampled terms from the netlist's capacitances
set couplings [start::couplings]
set total [fgic::total $couplings]
set coupling [dict get $couplings ramp]
set refresh [jitter::refresh $total $coupling $kelvin]
set reset [jitter::ktc $effective $kelvin]

# Combine the four terms
lassign [jitter::combine [list comparator $comparator $output_slope ramp $ramp_noise $ramp_slope \
    refresh $refresh $ramp_slope reset $reset $ramp_slope]] period report
puts [format "ramp_current_ua = %.4f" [expr {$current * 1e6}]]
puts [format "c_eff_pf = %.4f" [expr {$effective * 1e12}]]
puts [format "ct_pf = %.4f" [expr {$total * 1e12}]]
foreach {name volts seconds} $report {
    # Refer every term to the ramp, the comparator's through its time
    puts [format "%s_mv = %.5f" $name [expr {$seconds * $ramp_slope * 1e3}]]
    puts [format "%s_ps = %.4f" $name [expr {$seconds * 1e12}]]
}
puts "jitter: an estimate from .noise, not a transient noise simulation"
puts [format "period_jitter_ps = %.4f" [expr {$period * 1e12}]]
