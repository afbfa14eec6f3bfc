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
