# =============================================================================
# test_flow.tcl: route count, slacks and worst corner of the flow
# =============================================================================

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl flow.tcl]
set cases [file join $here cases]

proc case_text {name} {
    global cases
    set channel [open [file join $cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

# -----------------------------------------------------------------------------
# Flow metrics
# -----------------------------------------------------------------------------

test route-count {the routed total, not an earlier iteration's} -body {
    flow::count [file join $cases flow_route.json] detailedroute__route__drc_errors
} -result 3

test cell-count {standard cells without the fillers} -body {
    flow::count [file join $cases flow_report.json] finish__design__instance__count__stdcell
} -result 367

test route-missing-file {a route that never ran fails} -body {
    flow::count [file join $cases flow_no_route.json] detailedroute__route__drc_errors
} -returnCodes error -match glob -result {no metrics file at *}

test route-no-total {iterations without the routed total fail} -body {
    flow::count [file join $cases flow_route_no_total.json] detailedroute__route__drc_errors
} -returnCodes error -match glob -result {*has no detailedroute__route__drc_errors}

test route-cut {a metrics file cut short fails} -body {
    flow::count [file join $cases flow_route_cut.json] detailedroute__route__drc_errors
} -returnCodes error -match glob -result {*is not a JSON object}

test route-text {a count that is no number fails} -body {
    flow::count [file join $cases flow_route_text.json] detailedroute__route__drc_errors
} -returnCodes error -match glob -result {*'unknown', not a count}

# -----------------------------------------------------------------------------
# Slacks of one corner
# -----------------------------------------------------------------------------

test slacks-slow {setup from the max line, hold from the min line} -body {
    flow::slacks [case_text flow_sta_slow.log]
} -result {setup 11.9961 hold 0.5381}

test slacks-negative {a failing corner keeps its signs} -body {
    flow::slacks [case_text flow_sta_failing.log]
} -result {setup -0.3125 hold -0.0420}

test slacks-no-hold {a session that stopped before the hold report fails} -body {
    flow::slacks [case_text flow_sta_no_hold.log]
} -returnCodes error -result {the timing report has no hold slack}

test slacks-twice {two setup reports fail} -body {
    flow::slacks [case_text flow_sta_twice.log]
} -returnCodes error -result {the timing report gives the setup slack twice}

test slacks-unconstrained {an infinite slack of an unclocked design fails} -body {
    flow::slacks [case_text flow_sta_unconstrained.log]
} -returnCodes error -result {the timing report's setup slack 'INF' is not a number}

test slacks-garbled {a garbled slack fails} -body {
    flow::slacks [case_text flow_sta_garbled.log]
} -returnCodes error -match glob -result {*'11.99.61' is not a number}

test session-missing {a missing SPEF stops the session before it runs} -body {
    flow::session [file join $cases flow_sta_slow.log] [file join $cases flow_report.json] \
        [file join $cases flow_route.json] [file join $cases flow_no.spef]
} -returnCodes error -match glob -result {no timing input at *flow_no.spef}

test session-derate {the session derates both ways before it reports} -body {
    set lines [split [flow::session [file join $cases flow_sta_slow.log] [file join $cases flow_report.json] \
                          [file join $cases flow_route.json] [file join $cases flow_route.json]] "\n"]
    list [lsearch $lines {set_timing_derate -early 0.95}] [lsearch $lines {set_timing_derate -late 1.05}] \
        [lsearch -glob $lines {report_worst_slack -max*}]
} -result {5 6 7}

# -----------------------------------------------------------------------------
# Worst over the corners
# -----------------------------------------------------------------------------

test worst-measured {setup worst at slow, hold worst at fast, from the two logs} -body {
    flow::worst [dict create slow [flow::slacks [case_text flow_sta_slow.log]] \
                     fast [flow::slacks [case_text flow_sta_fast.log]]]
} -result {setup {11.9961 slow} hold {0.0800 fast}}

test worst-slow {the slow corner worse in both checks} -body {
    flow::worst {slow {setup 2.0 hold 0.1} fast {setup 5.0 hold 0.3}}
} -result {setup {2.0 slow} hold {0.1 slow}}

test worst-fast {the fast corner worse in both checks} -body {
    flow::worst {slow {setup 5.0 hold 0.3} fast {setup 2.0 hold 0.1}}
} -result {setup {2.0 fast} hold {0.1 fast}}

test worst-order {the order of the corners does not matter} -body {
    flow::worst {fast {setup 2.0 hold 0.1} slow {setup 5.0 hold 0.3}}
} -result {setup {2.0 fast} hold {0.1 fast}}

test worst-negative {a negative slack is worse than a small positive one} -body {
    flow::worst {slow {setup 0.2 hold -0.05} fast {setup -0.4 hold 0.02}}
} -result {setup {-0.4 fast} hold {-0.05 slow}}

test worst-no-corner {no timed corner fails} -body {
    flow::worst {}
} -returnCodes error -result {no corner was timed}

test worst-partial {a corner without its hold slack fails} -body {
    flow::worst {slow {setup 2.0 hold 0.1} fast {setup 5.0}}
} -returnCodes error -result {corner fast has no hold slack}

cleanupTests
