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

# The held output drifts with the summing-node leakage, so the final value is
# taken as the straight line fitted over the last quarter of the window, and
# the band follows that line.
proc detrended {table name start end} {
    set xs [measure::column $table [dict get $table _scale]]
    set ys [measure::column $table $name]
    set from [expr {$end - 0.25 * ($end - $start)}]
    set n 0
    set sx 0.0
    set sy 0.0
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        if {$x < $from || $x > $end} {
            continue
        }
        incr n
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    if {$n < 10} {
        error "$name has $n samples in its last quarter"
    }
    set slope [expr {($n * $sxy - $sx * $sy) / ($n * $sxx - $sx * $sx)}]
    set corrected {}
    foreach x $xs y $ys {
        lappend corrected [expr {$y - $slope * ($x - $end)}]
    }
    dict set table $name $corrected
    return [list $table $slope]
}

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
        lassign [detrended $table $name $step_time $window_end] flat slope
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
