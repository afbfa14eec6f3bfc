# =============================================================================
# post_linearity.tcl: chain nonlinearity from the stepped sense-node sweep
# =============================================================================

source [file join [file dirname [info script]] measure.tcl]

if {[catch {
    set deck [measure::read_deck benches/linearity.sp]
    set first [measure::param $deck first]
    set dwell [measure::param $deck dwell]
    set table [measure::read_table [file join $env(SIGNOFF_DIR) linearity_wave.txt]]
    set inputs {}
    set outputs {}
    for {set level 0} {$level < 16} {incr level} {
        set time [expr {$first + $level * $dwell - 10e-9}]
        lappend inputs [measure::at $table v(fd) $time]
        lappend outputs [measure::at $table v(out) $time]
    }
    set nonlinearity [measure::nonlinearity $inputs $outputs]
    set span [expr {[lindex $outputs end] - [lindex $outputs 0]}]
    set swing [expr {[lindex $inputs end] - [lindex $inputs 0]}]
} message]} {
    measure::fail "linearity bench: $message"
}
measure::figure nonlinearity_pct $nonlinearity
measure::figure chain_gain [expr {$span / $swing}]
measure::figure output_span_mv [expr {1e3 * abs($span)}]
