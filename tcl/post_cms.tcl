# =============================================================================
# post_cms.tcl: CMS error, dark offset and gate gaps of the cms bench
# =============================================================================

source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] cms.tcl]

# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

if {[catch {
    foreach name {SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_VDDH} {
        if {![info exists env($name)]} {
            error "$name is not set"
        }
    }
    set halfh [expr {$env(SIGNOFF_VDDH) / 2.0}]
    set halfl [expr {$env(SIGNOFF_VDD) / 2.0}]
    set table [measure::read_table [file join $env(SIGNOFF_DIR) cms_wave.txt]]

    set stair [cms::line $table xstair v(in_stair) v(x_stair) v(out_stair) $halfh $halfl]
    set dark  [cms::line $table xdark  v(in_dark)  v(x_dark)  v(out_dark)  $halfh $halfl]
    set gap [expr {min([cms::gap $table xstair $halfh], [cms::gap $table xdark $halfh])}]

    set expected [dict get $stair expected]
    if {abs($expected) < 0.1} {
        error "staircase difference of [format %.1f [expr {$expected * 1e3}]] mV is too small"
    }
    set swing [expr {[dict get $stair output] - [dict get $dark output]}]
    if {abs($swing) < 0.1} {
        error "the two cases end only [format %.1f [expr {$swing * 1e3}]] mV apart"
    }
} message]} {
    measure::fail "cms bench: $message"
}

measure::figure error_mv        [expr {1e3 * abs([dict get $stair result] - $expected)}]
measure::figure dark_offset_mv  [expr {1e3 * ([dict get $dark result] - [dict get $dark expected])}]
measure::figure gain_error_pct  [expr {100.0 * ([dict get $stair result] / $expected - 1.0)}]
measure::figure bbm_gap_ns      [expr {1e9 * $gap}]
measure::figure buffer_gain     [expr {([dict get $stair buffer] - [dict get $dark buffer]) / $swing}]
measure::figure expected_mv     [expr {1e3 * $expected}]
