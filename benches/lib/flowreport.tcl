# Reports of the trim search flow

namespace eval flowreport {}

# Count the detailed router's markers, which its log and its report must agree on
proc flowreport::router {log report} {
    set logged ""
    foreach line [split $log \n] {
        if {[regexp {Number of violations = (\d+)\.?\s*$} $line -> count]} {
            set logged $count
        }
    }
    if {$logged eq ""} {
        error "flowreport: the routing log gives no number of violations"
    }
    set listed 0
    foreach line [split $report \n] {
        if {[regexp {^violation type: \S} $line]} {
            incr listed
        } elseif {[string trim $line] ne "" && ![regexp {^\s} $line]} {
            error "flowreport: unread line in the routing report: [string range $line 0 60]"
        }
    }
    if {$listed != $logged} {
        error "flowreport: the routing report lists $listed violations and its log $logged"
    }
    return $listed
}

# Count the markers of a KLayout report database by rule, with the rule's description
proc flowreport::drc {database count} {
    if {![regexp {<report-database>(.*)</report-database>} $database -> body]} {
        error "flowreport: the DRC report is no KLayout report database"
    }
    if {![regexp {<items>(.*)</items>} $body -> items] && ![regexp {<items\s*/>} $body]} {
        error "flowreport: the DRC report has no list of items"
    }
    if {![info exists items]} {
        set items ""
    }
    set described {}
    foreach {all name text} [regexp -all -inline {<name>([^<]*)</name>\s*<description>([^<]*)</description>} $body] {
        dict set described $name $text
    }
    set rules {}
    set values 0
    foreach {all item} [regexp -all -inline {<item>(.*?)</item>} $items] {
        if {![regexp {<category>'?([^<']*)'?</category>} $item -> rule]} {
            error "flowreport: a DRC item names no rule"
        }
        if {![dict exists $described $rule]} {
            error "flowreport: the DRC rule $rule has no description"
        }
        dict incr rules $rule
        incr values [llength [regexp -all -inline {<value>} $item]]
    }
    if {[regexp -all {<item>} $items] != [tcl::mathop::+ 0 {*}[dict values $rules]]} {
        error "flowreport: unread items in the DRC report"
    }
    set count [string trim $count]
    if {![string is integer -strict $count]} {
        error "flowreport: the DRC count is no number: [string range $count 0 40]"
    }
    if {$count != $values} {
        error "flowreport: the DRC count gives $count markers and the report $values"
    }

    # Sort the density rules apart, since the chip's own fill decides them
    set markers 0
    set density 0
    dict for {rule number} $rules {
        if {[regexp -nocase {density|coverage ratio} [dict get $described $rule]]} {
            incr density $number
        } else {
            incr markers $number
        }
    }
    return [dict create markers $markers density $density rules $rules]
}

# Read name = number from a timing log, exactly once
proc flowreport::figure {log name} {
    set found {}
    foreach line [split $log \n] {
        if {[regexp "^${name} = (\\S+)\\s*$" $line -> value]} {
            lappend found $value
        }
    }
    if {[llength $found] != 1} {
        error "flowreport: [llength $found] values of $name in the timing log"
    }
    # Refuse INF and the huge slack that OpenSTA gives where no path is timed
    set value [lindex $found 0]
    if {![regexp {^-?\d+(\.\d+)?([eE][-+]?\d+)?$} $value] || abs($value) >= 1e6} {
        error "flowreport: $name is no number: $value"
    }
    return $value
}
