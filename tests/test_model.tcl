# =============================================================================
# test_model.tcl: known-answer tests of the model parameters
# =============================================================================

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl measure.tcl]
source [file join $here .. tcl model.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Step at 3 us with a slew-limited start and a single-pole tail
proc step_table {size tau slew} {
    set times {}
    set values {}
    set level 0.40
    for {set i 0} {$i <= 3000} {incr i} {
        set t [expr {2.5e-6 + $i * 1e-9}]
        if {$t > 3e-6} {
            set target [expr {0.40 + $size}]
            set rate [expr {($target - $level) / $tau}]
            set rate [expr {max(-$slew, min($slew, $rate))}]
            set level [expr {$level + $rate * 1e-9}]
        }
        lappend times $t
        lappend values $level
    }
    return [dict create _scale time time $times v(out) $values]
}

# Line from 5 to 9 us: FD ramps down at 20 mV/us through the follower
# (g 0.7 about 0.68 V and 2.22 V), and COL sits settled + settling above it
# up to the release at 6 us, then approaches settled with tau
proc column_table {settling tau {settled 0.05e-3}} {
    set times {}
    set fd {}
    set col {}
    for {set i 0} {$i <= 1000} {incr i} {
        set t [expr {5e-6 + $i * 4e-9}]
        set level [expr {0.68 - 20e-3 * ($t - 5e-6) / 1e-6}]
        set excess [expr {$t < 6e-6 ? $settled + $settling : $settled + $settling * exp(-($t - 6e-6) / $tau)}]
        lappend times $t
        lappend fd $level
        lappend col [expr {2.22 + 0.7 * ($level - 0.68) + $excess}]
    }
    return [dict create _scale time time $times v(fd) $fd v(col) $col]
}

# What column_settling must read: the excess 10 ns ahead of the release
# less its mean 10 ns ahead of the holds
proc column_expected {settling tau holds} {
    set tail [measure::mean [lmap hold $holds {expr {exp(-($hold - 10e-9 - 6e-6) / $tau)}}]]
    return [expr {$settling * (1.0 - $tail)}]
}

set pixel {0.7 0.68 2.22}
set holds {7.5e-6 8.0e-6 8.5e-6}

proc instants {first count step} {
    set times {}
    for {set i 0} {$i < $count} {incr i} {
        lappend times [expr {$first + $i * $step}]
    }
    return $times
}

# -----------------------------------------------------------------------------
# Amplifier
# -----------------------------------------------------------------------------

test ratio-known {ratio 64 at 80 dB gives back 64} -body {
    set gain [expr {64.0 / (1.0 + 65.0 / 1e4)}]
    near [model::ratio $gain 80] 64.0 1e-9
} -result 1

test ratio-gain-above-open-loop {a closed-loop gain above the open-loop one fails} -body {
    model::ratio 64 30
} -returnCodes error -match glob -result {*does not fit*}

test gbw-known {ratio 64 and 100 ns give 103.4 MHz} -body {
    near [model::gbw 64 100e-9] 103.45e6 0.01e6
} -result 1

test gbw-zero-tau {a time constant of zero fails} -body {
    model::gbw 64 0
} -returnCodes error -match glob -result {*not positive*}

test settling-rising {rising step: slew 2.5 V/us and tau 80 ns come back} -body {
    lassign [model::settling [step_table 0.25 80e-9 2.5e6] v(out) 3e-6 5.5e-6] slew tau
    list [near $slew 2.5e6 0.05e6] [near $tau 80e-9 2e-9]
} -result {1 1}

test settling-falling {falling step gives the same magnitudes} -body {
    lassign [model::settling [step_table -0.25 80e-9 2.5e6] v(out) 3e-6 5.5e-6] slew tau
    list [near $slew 2.5e6 0.05e6] [near $tau 80e-9 2e-9]
} -result {1 1}

test settling-double-tau {twice the time constant reads twice} -body {
    lassign [model::settling [step_table 0.25 160e-9 10e6] v(out) 3e-6 5.5e-6] slew tau
    near $tau 160e-9 4e-9
} -result 1

test settling-flat {a flat output has no step and fails} -body {
    model::settling [step_table 0.0 80e-9 2.5e6] v(out) 3e-6 5.5e-6
} -returnCodes error -match glob -result {*moves only*}

# -----------------------------------------------------------------------------
# Network and pixel
# -----------------------------------------------------------------------------

test holder-known {attenuation 0.98 and 0.3 mV come back} -body {
    lassign [model::holder [expr {0.98 * -0.2 + 0.3e-3}] -0.2 [expr {0.98 * 0.001 + 0.3e-3}] 0.001] attenuation offset
    list [near $attenuation 0.98 1e-9] [near $offset 0.3e-3 1e-12]
} -result {1 1}

test holder-cases-swapped {the two lines in the other order give the same fit} -body {
    lassign [model::holder [expr {0.98 * 0.001 + 0.3e-3}] 0.001 [expr {0.98 * -0.2 + 0.3e-3}] -0.2] attenuation offset
    list [near $attenuation 0.98 1e-9] [near $offset 0.3e-3 1e-12]
} -result {1 1}

test holder-too-close {lines that expect the same result fail} -body {
    model::holder 0.1 0.1 0.1 0.101
} -returnCodes error -match glob -result {*apart*}

test line-fit-known {slope 0.85 through 0.9 V and 2.3 V} -body {
    set xs {0.88 0.89 0.90 0.91 0.92}
    set ys [lmap x $xs {expr {2.3 + 0.85 * ($x - 0.9)}}]
    lassign [measure::line_fit $xs $ys] slope x0 y0
    list [near $slope 0.85 1e-9] [near $x0 0.9 1e-12] [near $y0 2.3 1e-12]
} -result {1 1 1}

test line-fit-short {two points are too few} -body {
    measure::line_fit {0.9 0.91} {2.3 2.31}
} -returnCodes error -match glob -result {*at least three*}

# -----------------------------------------------------------------------------
# Column settling after the autozero release
# -----------------------------------------------------------------------------

test release-instant {the release comes 100 cycles after the first edge at gain 64, 75 at gain 16} -body {
    list [near [model::release_instant 4.02e-6 20e-9 64] 6.02e-6 1e-15] \
         [near [model::release_instant 4.02e-6 20e-9 16] 5.52e-6 1e-15]
} -result {1 1}

test release-instant-gain {a gain the sequencer has no plan for fails} -body {
    model::release_instant 4.02e-6 20e-9 32
} -returnCodes error -match glob -result {*no autozero release for gain 32*}

test exponential-fit-known {level 0.05 mV, size 1.3 mV and tau 400 ns come back} -body {
    set times [instants 6.1e-6 150 4e-9]
    set values [lmap t $times {expr {0.05e-3 + 1.3e-3 * exp(-($t - 6e-6) / 400e-9)}}]
    lassign [model::exponential_fit $times $values 6e-6] level size tau
    list [near $level 0.05e-3 1e-8] [near $size 1.3e-3 1e-7] [near $tau 400e-9 1e-9]
} -result {1 1 1}

test exponential-fit-ramp {a straight ramp has no time constant in the search and fails} -body {
    set times [instants 6.1e-6 150 4e-9]
    set values [lmap t $times {expr {1e-3 - 1e3 * ($t - 6e-6)}}]
    model::exponential_fit $times $values 6e-6
} -returnCodes error -match glob -result {*no time constant*}

test exponential-fit-short {two points are too few} -body {
    model::exponential_fit {6.1e-6 6.2e-6} {1e-3 0.9e-3} 6e-6
} -returnCodes error -match glob -result {*at least three*}

test column-settling-known {1.3 mV and 400 ns on a ramping sense node come back} -body {
    lassign [model::column_settling [column_table 1.3e-3 400e-9] $pixel 6e-6 6.6e-6 $holds] settling tau
    list [near $settling [column_expected 1.3e-3 400e-9 $holds] 1e-6] [near $tau 400e-9 8e-9]
} -result {1 1}

test column-settling-kick {a 1 mV kick of COL at the release, gone in 60 ns, stays out of the fit} -body {
    set table [column_table 1.3e-3 400e-9]
    dict set table v(col) [lmap t [dict get $table time] col [dict get $table v(col)] {
        expr {$t < 6e-6 ? $col : $col - 1e-3 * exp(-($t - 6e-6) / 12e-9)}
    }]
    lassign [model::column_settling $table $pixel 6e-6 6.6e-6 $holds] settling tau
    list [near $settling [column_expected 1.3e-3 400e-9 $holds] 1e-6] [near $tau 400e-9 8e-9]
} -result {1 1}

test column-settling-double-tau {twice the time constant reads twice} -body {
    lassign [model::column_settling [column_table 1.3e-3 800e-9] $pixel 6e-6 6.6e-6 $holds] settling tau
    list [near $settling [column_expected 1.3e-3 800e-9 $holds] 1e-6] [near $tau 800e-9 16e-9]
} -result {1 1}

test column-settling-sign {a column below its level reads negative} -body {
    lassign [model::column_settling [column_table -1.3e-3 400e-9] $pixel 6e-6 6.6e-6 $holds] settling tau
    list [near $settling [column_expected -1.3e-3 400e-9 $holds] 1e-6] [near $tau 400e-9 8e-9]
} -result {1 1}

test column-settling-follower {a follower gain other than the line's leaves the ramp in and misreads} -body {
    lassign [model::column_settling [column_table 1.3e-3 400e-9] {0.6 0.68 2.22} 6e-6 6.6e-6 $holds] settling tau
    near $settling [column_expected 1.3e-3 400e-9 $holds] 0.1e-3
} -result 0

test column-settling-flat {a column that has settled before the release fails} -body {
    model::column_settling [column_table 0.0 400e-9] $pixel 6e-6 6.6e-6 $holds
} -returnCodes error -match glob -result {*move only*}

test column-settling-against {a column that moves away from the held level after the release fails} -body {
    set table [column_table 1.3e-3 400e-9]
    dict set table v(col) [lmap t [dict get $table time] col [dict get $table v(col)] {
        expr {$t < 6e-6 ? $col : $col - 2.6e-3 * exp(-($t - 6e-6) / 400e-9)}
    }]
    model::column_settling $table $pixel 6e-6 6.6e-6 $holds
} -returnCodes error -match glob -result {*but the fit after the release moves it*}

test column-settling-no-col {a line without COL fails} -body {
    model::column_settling [dict remove [column_table 1.3e-3 400e-9] v(col)] $pixel 6e-6 6.6e-6 $holds
} -returnCodes error -match glob -result {no column v(col)*}

test column-settling-late {a release after the line's end fails} -body {
    model::column_settling [column_table 1.3e-3 400e-9] $pixel 9.5e-6 9.9e-6 $holds
} -returnCodes error -match glob -result {*fewer than three points*}

test column-settling-no-holds {no hold to settle at fails} -body {
    model::column_settling [column_table 1.3e-3 400e-9] $pixel 6e-6 6.6e-6 {}
} -returnCodes error -match glob -result {*no hold*}

# -----------------------------------------------------------------------------
# Model run
# -----------------------------------------------------------------------------

test read-log-known {holds and figures are read} -body {
    set result [model::read_log "hold 7740.0 ns aout 0.432497\nhold 9100.0 ns aout 0.419987\nmodel_result_v = -0.1422\nmodel_output_v = 1.5577\n"]
    list [llength [dict get $result holds]] [dict get $result model_result_v] [lindex [dict get $result holds] 1 1]
} -result {2 -0.1422 0.419987}

test read-log-missing {a log without the result fails} -body {
    model::read_log "hold 7740.0 ns aout 0.432497\nmodel_output_v = 1.5\n"
} -returnCodes error -match glob -result {*no model_result_v*}

test read-log-garbled {a result that is no number fails} -body {
    model::read_log "model_result_v = nan\nmodel_output_v = 1.5\n"
} -returnCodes error -match glob -result {*printed model_result_v*}

test read-log-error {an error line of the testbench fails} -body {
    model::read_log "error: cannot read fd.txt\nmodel_result_v = 0.1\nmodel_output_v = 1.5\n"
} -returnCodes error -match glob -result {*says*}

test hold-offset-known {a common 80 mV offset and one 1 mV spread at the end} -body {
    lassign [model::hold_offset {0.48 0.58 0.681} {0.40 0.50 0.60}] offset spread
    list [near $offset 0.08033333 1e-7] [near $spread 0.00066667 1e-7]
} -result {1 1}

test hold-offset-first {the spread is found at the start too} -body {
    lassign [model::hold_offset {0.481 0.58 0.68} {0.40 0.50 0.60}] offset spread
    near $spread 0.00066667 1e-7
} -result 1

test hold-offset-sign {a model below the transistors gives a negative offset} -body {
    lassign [model::hold_offset {0.32 0.42} {0.40 0.50}] offset spread
    list [near $offset -0.08 1e-9] [near $spread 0 1e-9]
} -result {1 1}

test hold-offset-count {a missing hold fails} -body {
    model::hold_offset {0.40 0.50} {0.40 0.50 0.60}
} -returnCodes error -match glob -result {*held 2 levels*}

test hold-agreement-last {the largest difference is found at the end} -body {
    near [model::hold_agreement {0.401 0.502 0.6035} {0.40 0.50 0.60}] 0.0035 1e-12
} -result 1

test hold-agreement-first {the largest difference is found at the start} -body {
    near [model::hold_agreement {0.4035 0.502 0.601} {0.40 0.50 0.60}] 0.0035 1e-12
} -result 1

test hold-agreement-below {a model below the transistors counts by its size, nothing taken off} -body {
    near [model::hold_agreement {0.316 0.42} {0.40 0.50}] 0.084 1e-12
} -result 1

test hold-agreement-count {a missing hold fails} -body {
    model::hold_agreement {0.40 0.50} {0.40 0.50 0.60}
} -returnCodes error -match glob -result {*held 2 levels*}

test mean-between-known {mean of a ramp over its middle} -body {
    set table [dict create _scale time time {0 1 2 3 4} v(fd) {0.0 1.0 2.0 3.0 4.0}]
    model::mean_between $table v(fd) 1 3
} -result 2.0

test mean-between-empty {no point in the span fails} -body {
    set table [dict create _scale time time {0 1 2} v(fd) {0.0 1.0 2.0}]
    model::mean_between $table v(fd) 5 6
} -returnCodes error -match glob -result {*no point*}

test window-known {pairs within half the span of the centre} -body {
    model::window {0.66 0.67 0.68 0.69 0.70} {1 2 3 4 5} 0.68 0.025
} -result {{0.67 0.68 0.69} {2 3 4}}

test plusargs-known {parameters become plusargs} -body {
    model::plusargs {amp_gbw 1e8 buffer_gain 0.99}
} -result {+amp_gbw=1e8 +buffer_gain=0.99}

test plusargs-garbled {a parameter that is no number fails} -body {
    model::plusargs {amp_gbw none}
} -returnCodes error -match glob -result {*amp_gbw*}

cleanupTests
