# =============================================================================
# test_measure.tcl: known-answer tests of the waveform measurements
# =============================================================================

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl measure.tcl]
set cases [file join $here cases]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# First-order step written to a scratch table: 0.40 V to 0.65 V, tau 10 ns
proc step_table {tau} {
    set path [makeFile {} step.txt]
    set channel [open $path w]
    puts $channel "time v(out)"
    for {set i 0} {$i <= 4000} {incr i} {
        set t [expr {$i * 0.1e-9}]
        set v [expr {$t < 100e-9 ? 0.40 : 0.65 - 0.25 * exp(-($t - 100e-9) / $tau)}]
        puts $channel [format "%.6e %.9e" $t $v]
    }
    close $channel
    return [measure::read_table $path]
}

# -----------------------------------------------------------------------------
# Tables
# -----------------------------------------------------------------------------

test table-read {columns come back by name} -body {
    set table [measure::read_table [file join $cases table_short.txt]]
    list [lindex [dict get $table v(in)] 2] [llength [dict get $table time]]
} -result {0.42 5}

test table-missing {a missing file fails} -body {
    measure::read_table [file join $cases no_such_table.txt]
} -returnCodes error -match glob -result {no table at *}

test table-garbled {a field that is no number fails} -body {
    measure::read_table [file join $cases table_garbled.txt]
} -returnCodes error -match glob -result {*'oops' is not a number}

test table-nan {nan from a failed vector fails} -body {
    measure::read_table [file join $cases table_nan.txt]
} -returnCodes error -match glob -result {*'nan' is not a number}

test table-inf {an infinite cell fails as nan does} -body {
    measure::read_table [file join $cases table_inf.txt]
} -returnCodes error -match glob -result {*'inf' is not a number}

test table-header {a table with no header fails} -body {
    measure::read_table [file join $cases table_no_header.txt]
} -returnCodes error -match glob -result {*no header*}

test table-short-row {a cut row fails} -body {
    measure::read_table [file join $cases table_short_row.txt]
} -returnCodes error -match glob -result {*has 2 fields, not 3}

test table-column {an unknown column fails} -body {
    measure::at [measure::read_table [file join $cases table_short.txt]] v(out) 5e-9
} -returnCodes error -match glob -result {no column v(out)*}

# -----------------------------------------------------------------------------
# Interpolation and edges
# -----------------------------------------------------------------------------

test at-middle {linear interpolation between rows} -body {
    set table [measure::read_table [file join $cases table_short.txt]]
    near [measure::at $table v(in) 15e-9] 0.41 1e-12
} -result 1

test at-outside {a point outside the table fails} -body {
    measure::at [measure::read_table [file join $cases table_short.txt]] v(in) 50e-9
} -returnCodes error -match glob -result {*outside the table*}

test edges-rise {the rising gate edge, not the falling one} -body {
    set table [measure::read_table [file join $cases table_short.txt]]
    set rise [measure::edges $table v(gate) 1.65 rise]
    set fall [measure::edges $table v(gate) 1.65 fall]
    list [near [lindex $rise 0] 5e-9 1e-15] [near [lindex $fall 0] 25e-9 1e-15] \
        [llength $rise] [llength $fall]
} -result {1 1 1 1}

test edges-window {edges outside the window are left out} -body {
    measure::edges [measure::read_table [file join $cases table_short.txt]] v(gate) 1.65 fall 0 20e-9
} -result {}

test edges-direction {an unknown direction fails} -body {
    measure::edges [measure::read_table [file join $cases table_short.txt]] v(gate) 1.65 up
} -returnCodes error -match glob -result {*rise or fall*}

# -----------------------------------------------------------------------------
# Settling
# -----------------------------------------------------------------------------

test settle-tau {0.1 % of the step takes tau ln 1000} -body {
    set t [measure::settle_time [step_table 10e-9] v(out) 100e-9 1e-3]
    near $t [expr {10e-9 * log(1000)}] 0.2e-9
} -result 1

test settle-tau-double {twice the time constant gives twice the time} -body {
    set t [measure::settle_time [step_table 20e-9] v(out) 100e-9 1e-3]
    near $t [expr {20e-9 * log(1000)}] 0.3e-9
} -result 1

test settle-band {a looser band settles sooner: 1 % takes tau ln 100} -body {
    set t [measure::settle_time [step_table 10e-9] v(out) 100e-9 1e-2]
    near $t [expr {10e-9 * log(100)}] 0.2e-9
} -result 1

# Step from 0.40 V to 0.65 V or back at 100 ns, settled by 110 ns, with a
# 1 mV bump of the step's sign from 150 to 170 ns. The 0.25 mV band is
# left last on the bump's trailing edge, at 169.75 ns.
proc bump_table {from to} {
    set path [makeFile {} bump.txt]
    set channel [open $path w]
    puts $channel "time v(out)"
    set sign [expr {$to > $from ? 1.0 : -1.0}]
    for {set i 0} {$i <= 4000} {incr i} {
        set t [expr {$i * 0.1e-9}]
        if {$t < 100e-9} {
            set v $from
        } elseif {$t < 110e-9} {
            set v [expr {$from + ($to - $from) * ($t - 100e-9) / 10e-9}]
        } else {
            set v $to
        }
        if {$t > 150e-9 && $t < 170e-9} {
            set v [expr {$v + $sign * 1e-3 * min(1.0, ($t - 150e-9) / 1e-9, (170e-9 - $t) / 1e-9)}]
        }
        puts $channel [format "%.6e %.9e" $t $v]
    }
    close $channel
    return [measure::read_table $path]
}

test settle-ringing {the last exit from the band counts, not the first entry} -body {
    set t [measure::settle_time [bump_table 0.40 0.65] v(out) 100e-9 1e-3]
    near $t 69.75e-9 0.05e-9
} -result 1

test settle-falling {a falling step with a bump below its final value} -body {
    set t [measure::settle_time [bump_table 0.65 0.40] v(out) 100e-9 1e-3]
    near $t 69.75e-9 0.05e-9
} -result 1

test settle-falling-tau {a falling first-order step takes tau ln 1000 too} -body {
    set path [makeFile {} fall.txt]
    set channel [open $path w]
    puts $channel "time v(out)"
    for {set i 0} {$i <= 4000} {incr i} {
        set t [expr {$i * 0.1e-9}]
        puts $channel [format "%.6e %.9e" $t [expr {$t < 100e-9 ? 0.65 : 0.40 + 0.25 * exp(-($t - 100e-9) / 10e-9)}]]
    }
    close $channel
    near [measure::settle_time [measure::read_table $path] v(out) 100e-9 1e-3] [expr {10e-9 * log(1000)}] 0.2e-9
} -result 1

test settle-never {a step still moving at the end of its window fails} -body {
    measure::settle_time [step_table 100e-9] v(out) 100e-9 1e-3
} -returnCodes error -match regexp -result {not settled|too near the end}

test settle-no-step {a flat trace fails} -body {
    measure::settle_time [step_table 10e-9] v(out) 10e-9 1e-3 90e-9
} -returnCodes error -match glob -result {no step*}

# -----------------------------------------------------------------------------
# Detrending
# -----------------------------------------------------------------------------

# Settled level of 0.65 V drifting at -0.5 mV/us from 1 us, sampled every
# step seconds up to 5 us
proc drift_table {step} {
    set path [makeFile {} drift.txt]
    set channel [open $path w]
    puts $channel "time v(out)"
    set count [expr {round(5e-6 / $step)}]
    for {set i 0} {$i <= $count} {incr i} {
        set t [expr {$i * 5e-6 / $count}]
        set v [expr {$t < 1e-6 ? 0.40 : 0.65 - 500.0 * ($t - 1e-6)}]
        puts $channel [format "%.6e %.9e" $t $v]
    }
    close $channel
    return [measure::read_table $path]
}

test detrend-slope {the fitted slope of the last quarter comes back in V/s} -body {
    lassign [measure::detrend [drift_table 10e-9] v(out) 1e-6 5e-6] flat slope
    list [near $slope -500.0 1e-6] [near [measure::at $flat v(out) 2e-6] [measure::at $flat v(out) 5e-6] 1e-9]
} -result {1 1}

test detrend-few {fewer than ten samples in the last quarter fail} -body {
    measure::detrend [drift_table 200e-9] v(out) 1e-6 4.9e-6
} -returnCodes error -match glob -result {v(out) has 5 samples in its last quarter}

test detrend-window {a window that ends before it starts fails} -body {
    measure::detrend [drift_table 10e-9] v(out) 5e-6 1e-6
} -returnCodes error -match glob -result {*ends*before it starts*}

test detrend-column {an unknown column fails} -body {
    measure::detrend [drift_table 10e-9] v(out16) 1e-6 5e-6
} -returnCodes error -match glob -result {no column v(out16)*}

# -----------------------------------------------------------------------------
# Deck parameters
# -----------------------------------------------------------------------------

set deck {divshare test deck
.param cycle = 20n
.PARAM Start = 1.505u
.param zero  = {start + 35n}
.param reset = {zero + 130*cycle - 10n}
.param half  = {1/2}
.param big   = 10meg
.param long
+ = 3k
r1 a b {big}
}

test deck-value {suffixes, expressions and parameters of parameters} -body {
    set params [measure::deck_params $::deck]
    list [near [measure::param $params cycle] 20e-9 1e-21] [near [measure::param $params zero] 1.54e-6 1e-18] \
        [near [measure::param $params reset] [expr {1.54e-6 + 2.6e-6 - 10e-9}] 1e-18] \
        [measure::param $params half] [measure::param $params big] [measure::param $params long]
} -result {1 1 1 0.5 10000000.0 3000.0}

test deck-case {names are read without case} -body {
    near [measure::param [measure::deck_params $::deck] START] 1.505e-6 1e-18
} -result 1

test deck-missing {a missing parameter fails} -body {
    measure::param [measure::deck_params $::deck] signal
} -returnCodes error -result {the deck has no .param signal}

test deck-missing-inner {a missing parameter inside an expression fails} -body {
    measure::param [measure::deck_params ".param a = {b + 1}"] a
} -returnCodes error -result {the deck has no .param b}

test deck-suffix {an unknown suffix fails} -body {
    measure::param [measure::deck_params ".param a = 0.4q"] a
} -returnCodes error -match glob -result {*garbled at '0.4q'}

test deck-operator {an expression that does not parse fails} -body {
    measure::param [measure::deck_params ".param a = {1 +* 2}"] a
} -returnCodes error -match glob -result {*is garbled}

test deck-character {a character outside numbers, names and operators fails} -body {
    measure::param [measure::deck_params ".param a = {1 \[exit\]}"] a
} -returnCodes error -match glob -result {*is garbled}

test deck-loop {a parameter that depends on itself fails} -body {
    measure::param [measure::deck_params ".param a = {b}\n.param b = {a + 1}"] a
} -returnCodes error -match glob -result {*depends on itself}

test deck-twice {a parameter set twice fails} -body {
    measure::deck_params ".param a = 1\n.param a = 2"
} -returnCodes error -result {the deck sets .param a twice}

test deck-unparsed {a .param line of another form fails} -body {
    measure::deck_params ".param a = 1 b = 2"
} -returnCodes error -match glob -result {unparsed deck line*}

test deck-file {a missing deck fails} -body {
    measure::read_deck [file join $cases no_such_deck.sp]
} -returnCodes error -match glob -result {no deck at *}

# -----------------------------------------------------------------------------
# Plan
# -----------------------------------------------------------------------------

test plan-g64 {order-8 holds at gain 64: cycle 56 of 68-cycle slots after 130 cycles, signal after 80 more} -body {
    set times [measure::hold_instants 1e-6 20e-9 64 8]
    list [llength $times] [near [lindex $times 0] [expr {1e-6 + 186 * 20e-9}] 1e-15] \
        [near [lindex $times 1] [expr {1e-6 + 254 * 20e-9}] 1e-15] \
        [near [lindex $times 8] [expr {1e-6 + 810 * 20e-9}] 1e-15] \
        [near [lindex $times 15] [expr {1e-6 + 1286 * 20e-9}] 1e-15]
} -result {16 1 1 1 1}

test plan-g16 {order-2 holds at gain 16: cycle 13 of 25-cycle slots after 90 cycles, signal after 60 more} -body {
    set times [measure::hold_instants 0 20e-9 16 2]
    list [llength $times] [near [lindex $times 0] [expr {103 * 20e-9}] 1e-15] \
        [near [lindex $times 1] [expr {128 * 20e-9}] 1e-15] \
        [near [lindex $times 2] [expr {213 * 20e-9}] 1e-15] [near [lindex $times 3] [expr {238 * 20e-9}] 1e-15]
} -result {4 1 1 1 1}

test plan-gain {a gain the plan does not have fails} -body {
    measure::hold_instants 0 20e-9 32 8
} -returnCodes error -result {the plan has no gain 32}

test plan-order {an order other than 2, 4 or 8 fails} -body {
    measure::hold_instants 0 20e-9 64 6
} -returnCodes error -match glob -result {*not 2, 4 or 8}

test plan-rtl {the plan's cycle counts are the sequencer's} -body {
    set channel [open [file join $here .. rtl cms_sequencer.sv] r]
    set rtl [read $channel]
    close $channel
    set found {}
    foreach {name key} {setup_len setup slot_len slot transfer_len transfer track_end track} {
        if {![regexp "$name\\s*=\\s*gain_next\\s*\\?\\s*8'd(\\d+)\\s*:\\s*8'd(\\d+)" $rtl -> high low]} {
            lappend found "$name not found"
            continue
        }
        lappend found [expr {[dict get $measure::plan 64 $key] == $high && [dict get $measure::plan 16 $key] == $low}]
    }
    set found
} -result {1 1 1 1}

# -----------------------------------------------------------------------------
# CMS
# -----------------------------------------------------------------------------

# Staircase of unequal steps, as the cms bench drives it
set reset  {0.400 0.451 0.417 0.485 0.434 0.519 0.468 0.502}
set signal {0.702 0.617 0.668 0.600 0.719 0.634 0.685 0.651}

test cms-expected {reset mean minus signal mean of the staircase} -body {
    near [measure::cms_expected $::reset $::signal] -0.2 1e-12
} -result 1

test cms-sign {swapping the phases swaps the sign} -body {
    near [measure::cms_expected $::signal $::reset] 0.2 1e-12
} -result 1

test cms-last-sample {a single last sample would be 51 mV away} -body {
    set last [expr {[lindex $::reset end] - [lindex $::signal end]}]
    near [expr {$last - [measure::cms_expected $::reset $::signal]}] 0.051 1e-12
} -result 1

test cms-count {unequal sample counts fail} -body {
    measure::cms_expected {0.4 0.4} {0.6 0.6 0.6 0.6}
} -returnCodes error -match glob -result {*reset samples against*}

test cms-order {an order other than 2, 4 or 8 fails} -body {
    measure::cms_expected {0.4 0.4 0.4} {0.6 0.6 0.6}
} -returnCodes error -match glob -result {*not 2, 4 or 8}

# -----------------------------------------------------------------------------
# Linearity
# -----------------------------------------------------------------------------

test linear-straight {a straight line has no nonlinearity} -body {
    near [measure::nonlinearity {0 1 2 3 4} {1 3 5 7 9}] 0 1e-12
} -result 1

test linear-bow {a parabola y = x^2 on 0..4 is 12.5 % of its span from the fit} -body {
    near [measure::nonlinearity {0 1 2 3 4} {0 1 4 9 16}] [expr {100.0 * 2.0 / 16}] 1e-9
} -result 1

test linear-order {the points may come in any order} -body {
    near [measure::nonlinearity {4 0 3 1 2} {16 0 9 1 4}] 12.5 1e-9
} -result 1

test linear-flat {an output that does not move fails} -body {
    measure::nonlinearity {0 1 2} {1 1 1}
} -returnCodes error -match glob -result {*does not move}

test linear-count {mismatched lists fail} -body {
    measure::nonlinearity {0 1 2} {1 2}
} -returnCodes error -match glob -result {*equal count}

# -----------------------------------------------------------------------------
# Noise weighting
# -----------------------------------------------------------------------------

test transfer-dc {CMS rejects DC} -body {
    near [measure::cms_transfer 0 8 1.36e-6 3e-6] 0 1e-12
} -result 1

test transfer-cds {order 1 at f = 1/(2 gap) doubles the amplitude} -body {
    near [measure::cms_transfer 0.5e6 1 1e-6 1e-6] 4 1e-9
} -result 1

test transfer-average {order 8 at 1/spacing, away from the CDS peak} -body {
    # every sample of a phase adds in phase: the result equals CDS at that frequency
    set spacing 1e-6
    set gap 2.5e-6
    set f 1e6
    set cds [expr {2 - 2 * cos(2 * acos(-1) * $f * (7 * $spacing + $gap))}]
    near [measure::cms_transfer $f 8 $spacing $gap] $cds 1e-9
} -result 1

test noise-white {white density through CDS up to 1/gap gives d sqrt(2 F)} -body {
    set frequencies {}
    set densities {}
    for {set i 0} {$i <= 20000} {incr i} {
        lappend frequencies [expr {$i * 50.0}]
        lappend densities 1e-6
    }
    set rms [measure::cms_noise $frequencies $densities 1 1e-6 1e-6]
    near $rms [expr {1e-6 * sqrt(2 * 1e6)}] 1e-8
} -result 1

test noise-negative {a negative density fails} -body {
    measure::cms_noise {1 2} {1e-6 -1e-6} 8 1e-6 1e-6
} -returnCodes error -match glob -result {negative noise density*}

test noise-order {frequencies out of order fail} -body {
    measure::cms_noise {1 3 2} {1e-6 1e-6 1e-6} 8 1e-6 1e-6
} -returnCodes error -match glob -result {*not rising*}

# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

test figure-print {a figure prints as name = value} -body {
    measure::figure error_mv 1.25
} -output "error_mv = 1.25\n"

test figure-nan {a figure that is no number fails} -body {
    measure::figure error_mv nan
} -returnCodes error -match glob -result {*not a number*}

test figure-inf {an infinite figure fails} -body {
    measure::figure error_mv -Inf
} -returnCodes error -match glob -result {*not a number*}

cleanupTests
