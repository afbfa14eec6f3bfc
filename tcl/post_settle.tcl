# =============================================================================
# post_settle.tcl: settling times of the column amplifier
# =============================================================================

source [file join [file dirname [info script]] measure.tcl]

# -----------------------------------------------------------------------------
# Plan of the deck
# -----------------------------------------------------------------------------

set step_time   3e-6
set window_end  6e-6
set tolerance   0.001
set expected    0.25

# -----------------------------------------------------------------------------
# Settling of each gain
# -----------------------------------------------------------------------------

if {[catch {
    set table [measure::read_table [file join $env(SIGNOFF_DIR) settle_wave.txt]]
    foreach gain {16 64} {
        set name v(out$gain)
        set span [expr {[measure::at $table $name $window_end] - [measure::at $table $name $step_time]}]
        if {abs($span - $expected) > 0.1 * $expected} {
            error "gain $gain output step is [expr {1e3 * $span}] mV, not about [expr {1e3 * $expected}] mV"
        }
        lassign [measure::detrend $table $name $step_time $window_end] flat slope
        set time($gain) [measure::settle_time $flat $name $step_time $tolerance $window_end]
        set drift($gain) $slope
        set size($gain) $span
    }
} message]} {
    measure::fail "settle bench: $message"
}

measure::figure time16_ns [expr {1e9 * $time(16)}]
measure::figure time64_ns [expr {1e9 * $time(64)}]
measure::figure step16_mv [expr {1e3 * $size(16)}]
measure::figure step64_mv [expr {1e3 * $size(64)}]
measure::figure drift64_uv_per_us [expr {$drift(64)}]
