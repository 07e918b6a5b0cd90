#!/usr/bin/env tclsh
# Frequency shift from floating-gate leakage and refresh charge injection

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts fgic.tcl]
foreach library {measure decks start} {
    source [file join $root benches lib $library.tcl]
}

# Measure five periods after the first, since the leakage shifts are a few
# hundredths of a percent
set start::periods 5

set vdd [decks::environment SIGNOFF_VDD]
set temp [decks::environment SIGNOFF_TEMP]
set code 64

# Measure the leakage that the open refresh switch draws from the gate
# FG waits about 0.15 V below VB after the refresh opens and returns to VB at the
# crossing, so both ends of that span are taken and the larger current kept.
puts "fgleak: refresh switch leakage"
set deck [join [list [decks::preamble "Refresh switch leakage" $vdd $temp] \
    {*}[decks::bias] \
    "XCOMP vdd 0 0 0 0 0 0 0 0 0 0 vb nbias 0 vdd vdd trip fgcomp" \
    "* FG is held by this source from VB, and every current it gives is leakage" \
    "VFG xcomp.fg vb dc 0" \
    ".control" \
    "dc VFG -0.15 0 0.15" \
    "let leak_wait = -i(vfg)\[0\]" \
    "let leak_cross = -i(vfg)\[1\]" \
    "print leak_wait leak_cross" \
    ".endc"] \n]
set log [decks::run switch_leak $deck]
set leak_wait [decks::value $log leak_wait]
set leak_cross [decks::value $log leak_cross]
set switch_leak [expr {abs($leak_wait) > abs($leak_cross) ? $leak_wait : $leak_cross}]
puts [format "switch_leak_wait_na = %.6f" [expr {$leak_wait * 1e9}]]
puts [format "switch_leak_cross_na = %.6f" [expr {$leak_cross * 1e9}]]

# Take the clean frequency
set clean [start::frequency clean $vdd $temp $code]
puts [format "f_clean_mhz = %.6f" [expr {$clean * 1e-6}]]

# Draw a leakage current from each floating gate to VSS
set leak_shifts {}
foreach current {10 100} {
    set extra [list "ILEAKA xdut.xcompa.fg 0 ${current}n" "ILEAKB xdut.xcompb.fg 0 ${current}n"]
    set shift [expr {100.0 * ([start::frequency leak$current $vdd $temp $code $extra] / $clean - 1.0)}]
    puts [format "shift_leak_%sna_pct = %.4f" $current $shift]
    lappend leak_shifts $shift
}

# Inject charge onto each gate as its refresh switch opens
# A copy of REF drives 1 fF into the gate, so the charge is 1 fF times the copy's step.
set charge_shifts {}
foreach charge {1 5} {
    set gain [expr {$charge / $vdd}]
    set extra [list \
        "EINJA injecta 0 xdut.refa 0 $gain" "CINJA xdut.xcompa.fg injecta 1f" \
        "EINJB injectb 0 xdut.refb 0 $gain" "CINJB xdut.xcompb.fg injectb 1f"]
    set shift [expr {100.0 * ([start::frequency charge$charge $vdd $temp $code $extra] / $clean - 1.0)}]
    puts [format "shift_charge_%sfc_pct = %.4f" $charge $shift]
    lappend charge_shifts $shift
}

# Scale the 10 nA shift to the switch's own leakage
# The shift is linear in a small current, and the switch draws far less than
# any current that a transient could resolve against its numerical noise.
set per_amp [expr {[lindex $leak_shifts 0] / 10e-9}]
puts [format "leak_sweep_shift_pct = %.4f" [expr {abs([lindex [measure::worst $leak_shifts 0.0] 0])}]]
puts [format "leak_shift_pct = %.6f" [expr {abs($per_amp * $switch_leak)}]]
puts [format "charge_shift_pct = %.4f" [expr {abs([lindex [measure::worst $charge_shifts 0.0] 0])}]]
