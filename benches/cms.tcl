# =============================================================================
# cms.tcl: order-8 staircase and dark case of the CMS path, side by side
# =============================================================================

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl measure.tcl]
source [file join $root tcl bench.tcl]
source [file join $root tcl cms.tcl]

# Both cases run the same deck from power-up
set folder $env(SIGNOFF_DIR)
set decks [cms::compose_cases [file join $root benches cms.sp] $folder]
if {[catch {bench::run $decks} message]} {
    measure::fail "cms bench: $message"
}

if {[catch {
    set halfh [expr {$env(SIGNOFF_VDDH) / 2.0}]
    set halfl [expr {$env(SIGNOFF_VDD) / 2.0}]
    dict for {name result} [cms::analyse_cases $decks $folder $halfh $halfl] {
        lassign $result table($name) line($name)
    }
    set gap [expr {min([cms::gap $table(stair) xpath $halfh], [cms::gap $table(dark) xpath $halfh])}]

    set expected [dict get $line(stair) expected]
    if {abs($expected) < 0.1} {
        error "staircase difference of [format %.1f [expr {$expected * 1e3}]] mV is too small"
    }
    set swing [expr {[dict get $line(stair) output] - [dict get $line(dark) output]}]
    if {abs($swing) < 0.1} {
        error "the two cases end only [format %.1f [expr {$swing * 1e3}]] mV apart"
    }
} message]} {
    measure::fail "cms bench: $message"
}

measure::figure error_mv        [expr {1e3 * abs([dict get $line(stair) result] - $expected)}]
measure::figure dark_offset_mv  [expr {1e3 * ([dict get $line(dark) result] - [dict get $line(dark) expected])}]
measure::figure gain_error_pct  [expr {100.0 * ([dict get $line(stair) result] / $expected - 1.0)}]
measure::figure bbm_gap_ns      [expr {1e9 * $gap}]
measure::figure buffer_gain     [expr {([dict get $line(stair) buffer] - [dict get $line(dark) buffer]) / $swing}]
measure::figure expected_mv     [expr {1e3 * $expected}]
