# Tests of the flow report readers
package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. benches lib flowreport.tcl]

proc case_text {name} {
    set handle [open [file join $::here cases $name] r]
    set text [read $handle]
    close $handle
    return $text
}

test router-two {two listed violations agree with the log's last count} -body {
    flowreport::router [case_text flow_route_two.log] [case_text flow_route_two.rpt]
} -result 2

test router-clean {an empty report after a last count of 0 is clean} -body {
    flowreport::router [case_text flow_route_clean.log] [case_text flow_route_clean.rpt]
} -result 0

test router-disagree {a report that lists fewer violations than the log fails} -body {
    flowreport::router [case_text flow_route_two.log] [case_text flow_route_clean.rpt]
} -returnCodes error -result {flowreport: the routing report lists 0 violations and its log 2}

test router-garbled {an unread line in the report fails} -body {
    flowreport::router [case_text flow_route_two.log] [case_text flow_route_garbled.rpt]
} -returnCodes error -match glob -result {flowreport: unread line in the routing report: Segmentation fault*}

test router-no-count {a log with no number of violations fails} -body {
    flowreport::router "\[INFO DRT-0198\] Complete detail routing.\n" ""
} -returnCodes error -result {flowreport: the routing log gives no number of violations}

test drc-two {a spacing marker is counted and the density markers apart} -body {
    flowreport::drc [case_text flow_drc_two.lyrdb] "3\n"
} -result {markers 1 density 2 rules {M2.b 1 M1.j/k 1 M3Fil.h/k 1}}

test drc-truncated {a truncated report database fails} -body {
    flowreport::drc [case_text flow_drc_truncated.lyrdb] "3\n"
} -returnCodes error -result {flowreport: the DRC report is no KLayout report database}

test drc-count {a count that differs from the report fails} -body {
    flowreport::drc [case_text flow_drc_two.lyrdb] "0\n"
} -returnCodes error -result {flowreport: the DRC count gives 0 markers and the report 3}

test drc-empty-count {an empty count fails, never reads as 0} -body {
    flowreport::drc [case_text flow_drc_two.lyrdb] ""
} -returnCodes error -result {flowreport: the DRC count is no number: }

test drc-unknown-rule {a marker of a rule with no description fails} -body {
    flowreport::drc [case_text flow_drc_unknown_rule.lyrdb] "1\n"
} -returnCodes error -result {flowreport: the DRC rule Via9.a has no description}

test figure-slack {a slack is read from the timing log} -body {
    list [flowreport::figure [case_text flow_timing_slow.log] setup_slack_ns] \
        [flowreport::figure [case_text flow_timing_slow.log] hold_slack_ns]
} -result {1.5910 0.2306}

test figure-missing {a figure missing from the timing log fails} -body {
    flowreport::figure "corner = slow\n" setup_slack_ns
} -returnCodes error -result {flowreport: 0 values of setup_slack_ns in the timing log}

test figure-twice {a figure printed twice fails} -body {
    flowreport::figure "hold_slack_ns = 0.1\nhold_slack_ns = 0.2\n" hold_slack_ns
} -returnCodes error -result {flowreport: 2 values of hold_slack_ns in the timing log}

test figure-garbled {a figure that is no number fails} -body {
    flowreport::figure "setup_slack_ns = INF\n" setup_slack_ns
} -returnCodes error -result {flowreport: setup_slack_ns is no number: INF}

test figure-unbounded {the slack of no timed path fails} -body {
    flowreport::figure "hold_slack_ns = 1000000000000000019884624838656.0000\n" hold_slack_ns
} -returnCodes error -match glob -result {flowreport: hold_slack_ns is no number: 1000000*}

cleanupTests
