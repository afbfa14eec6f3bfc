# =============================================================================
# test_cms.tcl: sampling instants, levels and switch gaps of the cms bench
# =============================================================================

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl measure.tcl]
source [file join $here .. tcl cms.tcl]
source [file join $here .. tcl bench.tcl]

# Gate pulses of one path at 3.3 V, edges of 1 ns, on a 1 ns grid
proc pulse {t pulses} {
    foreach {on off} $pulses {
        if {$t > $on && $t < $off} {
            return 3.3
        }
    }
    return 0.0
}

# s0 tracks twice; s1 holds at 150 ns, s2 at 300 ns; s1 and s2 then share.
# The share of s1 and s2 rises GAP_A after s0 falls (both touch the bus), and
# s6 rises GAP_B after s1's share pulse ends (both touch C1).
proc gates {gap_a gap_b {input_step 0}} {
    set path [makeFile {} cms_wave.txt]
    set channel [open $path w]
    puts $channel "time v(in) v(p.s0) v(p.s1) v(p.s2) v(p.s3) v(p.s4) v(p.s5) v(p.s6) v(p.s7) v(p.s8)"
    set share [expr {320e-9 + $gap_a}]
    for {set i 0} {$i <= 800} {incr i} {
        set t [expr {$i * 1e-9}]
        set in [expr {$t < 170e-9 ? 0.40 : 0.45}]
        if {$input_step && $t > 250e-9} {
            set in [expr {0.45 + 0.01 * ($t - 250e-9) / 100e-9}]
        }
        puts $channel [format "%.3e %.6f %g %g %g 0 0 0 %g 0 0" $t $in \
            [pulse $t {10e-9 160e-9 210e-9 320e-9}] \
            [pulse $t [list 10e-9 150e-9 $share [expr {$share + 40e-9}]]] \
            [pulse $t [list 210e-9 300e-9 $share [expr {$share + 40e-9}]]] \
            [pulse $t [list [expr {$share + 40e-9 + $gap_b}] 790e-9]]]
    }
    close $channel
    return [measure::read_table $path]
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

test cms-instants {holds are the bus-gate falls while the track gate is high} -body {
    set times [cms::instants [gates 20e-9 30e-9] p 1.65]
    list [llength $times] [near [lindex $times 0] 150e-9 1e-9] [near [lindex $times 1] 300e-9 1e-9]
} -result {2 1 1}

test cms-gap-bus {the smaller of two hand-overs, the bus one} -body {
    near [cms::gap [gates 15e-9 30e-9] p 1.65] 15e-9 1.5e-9
} -result 1

test cms-gap-cap {the smaller of two hand-overs, the capacitor one} -body {
    near [cms::gap [gates 30e-9 15e-9] p 1.65] 15e-9 1.5e-9
} -result 1

test cms-gap-overlap {a switch closing before another opens is a negative gap} -body {
    expr {[cms::gap [gates 20e-9 -5e-9] p 1.65] < 0}
} -result 1

# -----------------------------------------------------------------------------
# One order-8 line on the deck's own schedule and levels
# -----------------------------------------------------------------------------

# The cms deck's parameters as the bench composes its staircase case
proc deck {{level 0.66} {swing 1}} {
    measure::deck_params "[bench::expand [file join $::here .. benches cms.sp]]\n.param level = $level\n.param swing = $swing"
}

# A synthetic line on the plan's instants. The input steps to each slot's
# level 5 ns after the hold before it, the holder gate falls 2.5 ns after
# each planned hold, and the network output is the CMS of what was held,
# plus offset. Options: applied (levels on the input), held (levels the
# network took), holds (planned holds that get a holder gate), subtract and
# strobe (after the last hold).
proc line_wave {params args} {
    set levels [cms::deck_levels $params]
    set planned [cms::planned $params]
    set every {}
    for {set k 0} {$k < 16} {incr k} {
        lappend every $k
    }
    array set option [list applied $levels held $levels offset 1e-3 holds $every \
        subtract 500e-9 strobe 1.4e-6]
    array set option $args
    set vcm 0.70
    set result [expr {$vcm + [measure::cms_expected [lrange $option(held) 0 7] [lrange $option(held) 8 end]] + $option(offset)}]
    set last [lindex $planned end]
    set path [makeFile {} cms_line.txt]
    set channel [open $path w]
    puts $channel "time v(in) v(x) v(out) v(vcm) v(sample) v(p.s0) v(p.s1) v(p.s2) v(p.s3) v(p.s4) v(p.s5) v(p.s6) v(p.s7) v(p.s8)"
    set end [expr {$last + $option(strobe) + 1e-6}]
    for {set i 0} {$i * 5e-9 <= $end} {incr i} {
        set t [expr {$i * 5e-9}]
        set slot 0
        while {$slot < 15 && $t >= [lindex $planned $slot] + 5e-9} {
            incr slot
        }
        set in [lindex $option(applied) $slot]
        set track 0.0
        set hold 0.0
        foreach k $option(holds) {
            set time [lindex $planned $k]
            if {$t > $time - 100e-9 && $t < $time + 20e-9} {
                set track 3.3
            }
            if {$t > $time - 80e-9 && $t < $time + 2.5e-9} {
                set hold 3.3
            }
        }
        set subtract [expr {$t > $last + $option(subtract) ? 3.3 : 0.0}]
        set sample [expr {$t > $last + 600e-9 && $t < $last + $option(strobe) ? 1.2 : 0.0}]
        set x [expr {$subtract > 0 ? $result : $vcm}]
        puts $channel [format "%.4e %.6f %.6f %.6f %.3f %g %g %g 0 0 0 0 %g 0 0" \
            $t $in $x [expr {$x + 1.0}] $vcm $sample $track $hold $subtract]
    }
    close $channel
    return [measure::read_table $path]
}

test cms-deck-levels {the deck's sixteen levels, reset slots first} -body {
    set levels [cms::deck_levels [deck]]
    list [llength $levels] [near [lindex $levels 0] 0.405 1e-12] [near [lindex $levels 7] 0.435 1e-12] \
        [near [lindex $levels 8] 0.656 1e-12] [near [lindex $levels 15] 0.624 1e-12]
} -result {16 1 1 1 1}

test cms-deck-dark {the dark case holds every slot at the reset base} -body {
    lsort -unique [cms::deck_levels [deck 0.4 0]]
} -result 0.4

test cms-deck-missing {a deck without a slot's level fails} -body {
    cms::deck_levels [dict remove [deck] stair_s7]
} -returnCodes error -result {the deck has no .param stair_s7}

test cms-planned {the plan holds the first slot 186 cycles after the edge that takes start} -body {
    set planned [cms::planned [deck]]
    list [llength $planned] [near [lindex $planned 0] [expr {1.52e-6 + 186 * 20e-9}] 1e-15]
} -result {16 1}

test cms-line-known {the expected result is the deck's, the error the network's offset} -body {
    set params [deck]
    set line [cms::line [line_wave $params] p v(x) v(out) 1.65 0.6 [cms::deck_levels $params]]
    list [near [dict get $line expected] -0.194 1e-9] \
        [near [expr {[dict get $line result] - [dict get $line expected]}] 1e-3 1e-6]
} -result {1 1}

test cms-line-slot-twice {a network that holds slot 3 twice and never slot 2 is 10.75 mV off} -body {
    set params [deck]
    set held [lreplace [cms::deck_levels $params] 2 2 [lindex [cms::deck_levels $params] 3]]
    set line [cms::line [line_wave $params held $held offset 0] p v(x) v(out) 1.65 0.6 [cms::deck_levels $params]]
    near [expr {[dict get $line result] - [dict get $line expected]}] 10.75e-3 1e-6
} -result 1

test cms-line-count {a missing hold fails} -body {
    set params [deck]
    cms::line [line_wave $params holds {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14}] p v(x) v(out) 1.65 0.6 [cms::deck_levels $params]
} -returnCodes error -result {p has 15 sampling instants, not 16}

test cms-line-subtraction {no subtraction after the last hold fails} -body {
    set params [deck]
    cms::line [line_wave $params subtract 1e-3] p v(x) v(out) 1.65 0.6 [cms::deck_levels $params]
} -returnCodes error -match glob -result {p: no single subtraction and ADC window*}

test cms-line-window {an ADC window that closes before the subtraction fails} -body {
    set params [deck]
    cms::line [line_wave $params subtract 1.2e-6 strobe 1.205e-6] p v(x) v(out) 1.65 0.6 [cms::deck_levels $params]
} -returnCodes error -result {p: the ADC window closes before the subtraction}

test cms-line-levels {a level list of the wrong length fails} -body {
    set params [deck]
    cms::line [line_wave $params] p v(x) v(out) 1.65 0.6 [lrange [cms::deck_levels $params] 1 end]
} -returnCodes error -result {15 deck levels, not 16}

test cms-applied {the input reads each deck level just ahead of its planned hold} -body {
    set params [deck]
    cms::applied [line_wave $params] v(in) [cms::planned $params] [cms::deck_levels $params]
} -result {}

test cms-applied-wrong {an input that is not the deck's level at a planned hold fails} -body {
    set params [deck]
    set applied [lreplace [cms::deck_levels $params] 5 5 0.47]
    cms::applied [line_wave $params applied $applied] v(in) [cms::planned $params] [cms::deck_levels $params]
} -returnCodes error -match glob -result {v(in) reads 0.4700 V before the hold planned at *, but the deck applies 0.4580 V}

test cms-applied-count {unequal counts of holds and levels fail} -body {
    set params [deck]
    cms::applied [line_wave $params] v(in) [lrange [cms::planned $params] 0 7] [cms::deck_levels $params]
} -returnCodes error -result {8 planned holds against 16 deck levels}

# -----------------------------------------------------------------------------
# Staircase
# -----------------------------------------------------------------------------

# Sequencer plan of one phase: capacitor and shares of each sample
set sharing {{1 {}} {2 1} {2 {}} {3 {2 1}} {2 {}} {3 2} {3 {}} {4 {3 2 1}}}

# Mean that the binary sharing tree leaves on the first holder, every holder
# starting at initial
proc shared {levels plan initial} {
    array set held [list 1 $initial 2 $initial 3 $initial 4 $initial]
    foreach level $levels step [lrange $plan 0 [llength $levels]-1] {
        lassign $step target shares
        set held($target) $level
        foreach n $shares {
            set mean [expr {($held($n) + $held([expr {$n + 1}])) / 2.0}]
            set held($n) $mean
            set held([expr {$n + 1}]) $mean
        }
    }
    return $held(1)
}

# Plans with one entry slipped: a sample sent to another holder, or one share
# left out. Slips that leave a holder's earlier contents in the result are
# dropped, because the staircase cannot decide them.
proc table_slips {order} {
    set plan [lrange $::sharing 0 $order-1]
    set ramp {}
    for {set k 0} {$k < $order} {incr k} {
        lappend ramp [expr {0.1 * $k}]
    }
    set slips {}
    for {set k 0} {$k < $order} {incr k} {
        lassign [lindex $plan $k] target shares
        set changed {}
        foreach other {1 2 3 4} {
            if {$other != $target} {
                lappend changed [list $other $shares]
            }
        }
        for {set j 0} {$j < [llength $shares]} {incr j} {
            lappend changed [list $target [lreplace $shares $j $j]]
        }
        foreach step $changed {
            set slipped [lreplace $plan $k $k $step]
            if {abs([shared $ramp $slipped 0.3] - [shared $ramp $slipped 0.9]) < 1e-12} {
                lappend slips $slipped
            }
        }
    }
    return $slips
}

# Shifts of one phase mean: a neighbouring slot held in place of a slot, and
# at each level of the tree one sample, pair or half at twice its weight
# against its partner
proc neighbour_shifts {levels} {
    set order [llength $levels]
    set shifts {}
    for {set k 0} {$k < $order} {incr k} {
        foreach neighbour [list [expr {$k - 1}] [expr {$k + 1}]] {
            if {$neighbour >= 0 && $neighbour < $order} {
                lappend shifts [expr {([lindex $levels $neighbour] - [lindex $levels $k]) / $order}]
            }
        }
    }
    return $shifts
}

proc group_shifts {levels} {
    set order [llength $levels]
    set shifts {}
    for {set size 1} {$size < $order} {incr size $size} {
        for {set first 0} {$first < $order} {incr first [expr {2 * $size}]} {
            set sum 0.0
            foreach a [lrange $levels $first [expr {$first + $size - 1}]] \
                    b [lrange $levels [expr {$first + $size}] [expr {$first + 2 * $size - 1}]] {
                set sum [expr {$sum + $a - $b}]
            }
            lappend shifts [expr {$sum / $order}]
        }
    }
    return $shifts
}

# Smallest shift of the CMS result over every one-sample slip: in the reset
# phase alone, the signal phase alone, or the same slip in both, and every
# slip of the sequencer's plan, which acts in both phases
proc slip {levels order} {
    set reset [lrange $levels 0 $order-1]
    set signal [lrange $levels $order end]
    set shifts {}
    foreach family {neighbour_shifts group_shifts} {
        set one [$family $reset]
        set other [$family $signal]
        lappend shifts {*}$one {*}$other
        foreach a $one b $other {
            lappend shifts [expr {$a - $b}]
        }
    }
    set nominal [expr {[shared $reset $::sharing 0.0] - [shared $signal $::sharing 0.0]}]
    foreach plan [table_slips $order] {
        lappend shifts [expr {[shared $reset $plan 0.0] - [shared $signal $plan 0.0] - $nominal}]
    }
    set smallest Inf
    foreach shift $shifts {
        set smallest [expr {min($smallest, abs($shift))}]
    }
    return $smallest
}

test sharing-rtl {the test's sharing plan is the sequencer's} -body {
    set channel [open [file join $::here .. rtl cms_sequencer.sv] r]
    set rtl [read $channel]
    close $channel
    set plan {}
    foreach line [split $rtl \n] {
        if {[regexp {^\s*(3'd\d|default):.*target = 3'd(\d);} $line -> index target]} {
            set shares {}
            foreach {whole share} [regexp -all -inline {share\[\d\] = 3'd(\d)} $line] {
                lappend shares $share
            }
            lappend plan [list $target $shares]
        }
    }
    expr {$plan eq $::sharing}
} -result 1

test sharing-mean {the plan averages every order with equal weights} -body {
    list [shared {0.1 0.3} $::sharing 0.0] [shared {0.1 0.2 0.3 0.6} $::sharing 0.0] \
        [shared {0.8 0 0 0 0 0 0 0.8} $::sharing 0.0]
} -result {0.2 0.3 0.2}

test sharing-slips {19 of the 31 one-entry slips of the order-8 plan depend on the staircase alone} -body {
    llength [table_slips 8]
} -result 19

test slip-known {a reset ramp of 8 mV steps moves by 1 mV when a neighbour is held} -body {
    set signal {}
    for {set k 0} {$k < 8} {incr k} {
        lappend signal [expr {0.66 - 0.04 * $k}]
    }
    near [slip [concat {0.40 0.408 0.416 0.424 0.432 0.440 0.448 0.456} $signal] 8] 1e-3 1e-12
} -result 1

test slip-shifted {a signal pattern that is a shifted copy of the reset one cancels common slips} -body {
    set reset {0.405 0.448 0.406 0.492 0.418 0.458 0.400 0.435}
    near [slip [concat $reset [lmap level $reset {expr {$level + 0.2}}]] 8] 0 1e-12
} -result 1

test slip-target {the sample of slot 2 sent to the third holder moves the cms result by 4.44 mV} -body {
    set levels [cms::deck_levels [deck]]
    set plan [lreplace $::sharing 2 2 {3 {}}]
    set nominal [expr {[shared [lrange $levels 0 7] $::sharing 0.0] - [shared [lrange $levels 8 end] $::sharing 0.0]}]
    format %.4f [expr {1e3 * ([shared [lrange $levels 0 7] $plan 0.0] - [shared [lrange $levels 8 end] $plan 0.0] - $nominal)}]
} -result 4.4375

test slip-old {the earlier staircase of 17 mV units moved by only 2.1 mV} -body {
    set old {}
    foreach units {0 3 1 5 2 7 4 6 6 1 4 0 7 2 5 3} {
        lappend old [expr {0.4 + 17e-3 * $units}]
    }
    format %.4f [expr {1e3 * [slip $old 8]}]
} -result 2.1250

test staircase-cms {every one-sample slip moves the cms result by at least 4 mV} -body {
    set shift [slip [cms::deck_levels [deck]] 8]
    list [expr {$shift >= 4e-3}] [format %.3f [expr {1e3 * $shift}]]
} -result {1 4.375}

test staircase-range {the staircase stays in 0.40 to 0.66 V with its means 194 mV apart} -body {
    set levels [lsort -real [cms::deck_levels [deck]]]
    list [expr {[lindex $levels 0] >= 0.4 - 1e-12}] [expr {[lindex $levels end] <= 0.66 + 1e-12}] \
        [format %.2f [expr {-1e3 * [measure::cms_expected [lrange [cms::deck_levels [deck]] 0 7] [lrange [cms::deck_levels [deck]] 8 end]]}]]
} -result {1 1 194.00}

test staircase-shape {unequal steps, and the signal pattern no shifted copy of the reset one} -body {
    set levels [cms::deck_levels [deck]]
    set steps {}
    set offsets {}
    foreach phase {0 8} {
        for {set k 1} {$k < 8} {incr k} {
            lappend steps [format %.4f [expr {abs([lindex $levels [expr {$phase + $k}]] - [lindex $levels [expr {$phase + $k - 1}]])}]]
        }
    }
    for {set k 0} {$k < 8} {incr k} {
        lappend offsets [format %.4f [expr {[lindex $levels $k+8] - [lindex $levels $k]}]]
    }
    list [llength [lsort -unique [lrange $steps 0 6]]] [llength [lsort -unique [lrange $steps 7 end]]] \
        [expr {[llength [lsort -unique $offsets]] > 1}]
} -result {7 7 1}

# The line decks step the staircase in volts; divided by unit they are the
# intended mV at the amplifier output
proc line_pattern {name prefix order} {
    set params [measure::deck_params [bench::expand [file join $::here .. benches $name]]]
    set unit [measure::param $params unit]
    set levels {}
    foreach phase {r s} {
        for {set k 0} {$k < $order} {incr k} {
            lappend levels [expr {1e-3 * [measure::param $params ${prefix}_$phase$k] / $unit}]
        }
    }
    return $levels
}

test staircase-o8g64 {the order-8 line's staircase moves by at least 4 mV for any one-sample slip} -body {
    format %.2f [expr {1e3 * [slip [line_pattern line_o8g64.sp stair 8] 8]}]
} -result 4.81

test staircase-g16 {the gain-16 lines' staircases move by at least 4 mV for any one-sample slip} -body {
    list [format %.1f [expr {1e3 * [slip [line_pattern line_g16.sp stair1 2] 2]}]] \
        [format %.1f [expr {1e3 * [slip [line_pattern line_g16.sp stair2 2] 2]}]] \
        [format %.1f [expr {1e3 * [slip [line_pattern line_g16.sp stair4 4] 4]}]]
} -result {12.0 12.0 6.0}

cleanupTests
