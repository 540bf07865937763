# ------------------------------------------------------------------------------
# flow.test  known-answer tests of the flow's report parsers
# ------------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root flow flow.tcl]

proc case_text {name} {
    flow::read_text [file join $::root tests cases $name]
}

# ---- corner slacks ----
test slacks-slow-worse "setup worst at slow, hold worst at fast" -body {
    set slacks [flow::corner_slacks [case_text flow_timing_slow_worse.rpt]]
    list [flow::worst $slacks setup] [flow::worst $slacks hold]
} -result {-0.1234 0.0421}

test slacks-fast-worse "setup worst at fast, hold worst at slow" -body {
    set slacks [flow::corner_slacks [case_text flow_timing_fast_worse.rpt]]
    list [flow::worst $slacks setup] [flow::worst $slacks hold]
} -result {1.9000 0.0210}

test slacks-per-corner "each corner keeps its own worst group" -body {
    set slacks [flow::corner_slacks [case_text flow_timing_slow_worse.rpt]]
    list [dict get $slacks slow setup] [dict get $slacks fast setup] \
         [dict get $slacks slow hold] [dict get $slacks fast hold]
} -result {-0.1234 2.5000 0.6463 0.0421}

test slacks-missing-corner "a report without the fast hold table fails" -body {
    flow::corner_slacks [case_text flow_timing_no_fast_hold.rpt]
} -returnCodes error -match glob -result {*lacks corner fast hold*}

test slacks-garbled "a slack that is not a number fails" -body {
    flow::corner_slacks [case_text flow_timing_garbled.rpt]
} -returnCodes error -match glob -result {*not a number: INF*}

test slacks-empty-section "a corner with no timed path fails" -body {
    flow::corner_slacks [case_text flow_timing_empty_section.rpt]
} -returnCodes error -match glob -result {*slow hold has no timed path*}

test slacks-stray-line "text before the first corner fails" -body {
    flow::corner_slacks "No paths found.\n[case_text flow_timing_slow_worse.rpt]"
} -returnCodes error -match glob -result {*outside a corner*}

# ---- route violations ----
test route-count "DRC errors and antenna nets add up" -body {
    flow::route_violations [case_text flow_route.json]
} -result 5

test route-no-antenna "metrics without the antenna count fail" -body {
    flow::route_violations [case_text flow_route_no_antenna.json]
} -returnCodes error -match glob -result {*lack detailedroute__antenna__violating__nets*}

test route-truncated "a cut-off metrics file fails" -body {
    flow::route_violations [case_text flow_route_truncated.json]
} -returnCodes error -match glob -result {*not a JSON object*}

# ---- figures ----
test figures-print "the printed figures of a known run" -body {
    flow::print [flow::figures [case_text flow_route.json] [case_text flow_finish.json] \
                               [case_text flow_timing_slow_worse.rpt]]
} -output {route_violations = 5
setup_slack_ns = -0.1234
setup_slack_slow_ns = -0.1234
setup_slack_fast_ns = 2.5000
hold_slack_ns = 0.0421
hold_slack_slow_ns = 0.6463
hold_slack_fast_ns = 0.0421
}

test figures-disagree "a report that differs from the flow's own slack fails" -body {
    flow::figures [case_text flow_route.json] [case_text flow_finish_other.json] \
                  [case_text flow_timing_slow_worse.rpt]
} -returnCodes error -match glob -result {*hold slack 0.0421 ns differs*}

test read-missing "a missing report fails" -body {
    case_text flow_absent.rpt
} -returnCodes error -match glob -result {missing *flow_absent.rpt}

cleanupTests
