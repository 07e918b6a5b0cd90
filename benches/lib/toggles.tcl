# Sequence timing and reference errors of a whole-circuit run

namespace eval toggles {}

# Save both halves' gates, ramps and sequence signals, VB and both ends of VREF's filter
proc toggles::vectors {} {
    set vectors {v(xdut.vb) v(vref) v(xdut.xbias.vrefin)}
    foreach side {a b} {
        lappend vectors v(xdut.xcomp$side.fg) v(xdut.ramp$side) v(xdut.dis$side) v(xdut.arm$side) v(xdut.ref$side)
    }
    return $vectors
}

# Sort a run's waves, in the order of vectors, into a dictionary keyed by half and node
proc toggles::sort {list} {
    set result [dict create vb [lindex $list 0] vref [lindex $list 1] vrefin [lindex $list 2]]
    set index 3
    foreach side {a b} {
        foreach node {fg ramp dis prep ref} {
            dict set result $side $node [lindex $list $index]
            incr index
        }
    }
    return $result
}

# Measure one run: delays, margins, settling and reference errors of every toggle in it
# The VREF errors are VREF at the drivers less the converter's filtered VREF, at
# the refresh opening and at the crossing. The VB error is VB at a half's crossing
# less VB at that half's last refresh opening, where its gate took its level.
proc toggles::measure {waves vdd} {
    set half [expr {$vdd / 2.0}]
    set vb [dict get $waves vb]
    set delays {}
    set margins {}
    set settles {}
    set gates {}
    set preparations {}
    set vref_opens {}
    set vref_crosses {}
    set vb_errors {}
    set vref [dict get $waves vref]
    set vrefin [dict get $waves vrefin]
    foreach side {a b} other {b a} {
        set crossings [measure::crossings [measure::difference [dict get $waves $other fg] $vb] 0.0 rise]
        set prepared [measure::crossings [dict get $waves $side prep] $half rise]
        set toggles [measure::crossings [dict get $waves $side dis] $half rise]
        set openings [measure::crossings [dict get $waves $side ref] $half fall]
        set closing [measure::crossings [dict get $waves $side ref] [expr {0.9 * $vdd}] fall]
        set captures [measure::crossings [dict get $waves $other ref] [expr {0.9 * $vdd}] fall]
        foreach release [measure::releases [dict get $waves $side ramp] [dict get $waves $side dis] $half] {
            set start [dict get $release start]
            set dis [dict get $release dis]

            # Crossing of the active half, then the idle half's preparation before it
            set crossing [measure::last_before $crossings $start]
            if {$crossing eq ""} continue
            lappend delays [expr {$start - $crossing}]
            set ready [measure::last_before $prepared $crossing]
            if {$ready ne ""} {
                lappend margins [expr {$crossing - $ready}]
            }

            # Ramp and gate of the idle half as its refresh starts to open
            # Both are read where REF leaves 90% of the supply, before the
            # switch's own gate charge kicks the gate and, through C_R, the ramp.
            set opening [measure::last_before $openings $dis]
            if {$opening eq ""} continue
            set opening [measure::last_before $closing $opening]
            set ramp [measure::value_at [dict get $waves $side ramp] $opening]
            lappend settles [expr {$ramp - [dict get $release held]}]
            set gate [measure::value_at [measure::difference [dict get $waves $side fg] $vb] $opening]
            lappend gates $gate
            lappend vref_opens [expr {[measure::value_at $vref $opening] - [measure::value_at $vrefin $opening]}]
            lappend vref_crosses [expr {[measure::value_at $vref $crossing] - [measure::value_at $vrefin $crossing]}]
            set captured [measure::last_before $captures $crossing]
            if {$captured ne ""} {
                lappend vb_errors [expr {[measure::value_at $vb $crossing] - [measure::value_at $vb $captured]}]
            }
            set toggle [measure::last_before $toggles $opening]
            if {$toggle ne ""} {
                lappend preparations [expr {$opening - $toggle}]
            }
        }
    }
    if {[llength $delays] == 0 || [llength $settles] == 0} {
        error "toggles: no complete toggle in the run"
    }
    return [dict create delays $delays margins $margins settles $settles gates $gates \
        preparations $preparations vref_opens $vref_opens vref_crosses $vref_crosses vb_errors $vb_errors]
}

proc mean {values} {
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

proc largest {values} {
    return [tcl::mathfunc::max {*}[lmap value $values {expr {abs($value)}}]]
}

# Mean of a list
proc toggles::mean {values} {
    if {[llength $values] == 0} {
        error "toggles: no values to average"
    }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}
