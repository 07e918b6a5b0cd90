#!/usr/bin/env tclsh
# Frequency shift from floating-gate leakage and refresh charge injection

set here [file dirname [file normalize [info script]]]
foreach library {measure fgic decks start} {
    source [file join $here $library.tcl]
}

set vdd [decks::environment SIGNOFF_VDD]
set temp [decks::environment SIGNOFF_TEMP]
set code 64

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

puts [format "leak_shift_pct = %.4f" [expr {abs([lindex [measure::worst $leak_shifts 0.0] 0])}]]
puts [format "charge_shift_pct = %.4f" [expr {abs([lindex [measure::worst $charge_shifts 0.0] 0])}]]
