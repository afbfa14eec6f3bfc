# =============================================================================
# seq.tcl: line plan and judge of the sequencer bench
# =============================================================================

namespace eval seq {
    # Line windows in clock cycles, by gain. A slot's holder opens at cycle
    # hold and its track switch one cycle later.
    variable windows {
        64 {setup 130 slot 68 hold 56 transfer 80 subtract 20 buffer 40}
        16 {setup 90  slot 25 hold 13 transfer 60 subtract 15 buffer 40}
    }

    # Output reset closes this many cycles into a line, and the subtraction
    # switch as many cycles into the subtraction window
    variable output_gap 2

    variable lines     {{8 64} {8 16} {4 64} {4 16} {2 64} {2 16}}
    variable signals   {s0 s1 s2 s3 s4 s5 s6 s7 s8 clamp sample busy}
    variable tolerance 0.5e-3
}

# -----------------------------------------------------------------------------
# Plan
# -----------------------------------------------------------------------------

# Binary sharing tree of one phase: for each slot, the holder it fills and
# the pairs of holders it then shares, in order. Holder 1 is C1 in the reset
# phase and C5 in the signal phase. Like a binary counter, the partial means
# stand on holders 1 up, one for each set bit of the slot number, so the new
# sample goes on top and as many shares follow as the number has trailing
# ones.
proc seq::tree {order} {
    if {$order ni {2 4 8}} {
        error "CMS order $order is not 2, 4 or 8"
    }
    set slots {}
    for {set k 0} {$k < $order} {incr k} {
        set target [expr {1 + [set_bits $k]}]
        set pairs {}
        for {set rest $k; set top $target} {$rest & 1} {set rest [expr {$rest >> 1}]; incr top -1} {
            lappend pairs [list [expr {$top - 1}] $top]
        }
        lappend slots [list $target $pairs]
    }
    return $slots
}

proc seq::set_bits {value} {
    set count 0
    for {} {$value > 0} {set value [expr {$value >> 1}]} {
        incr count [expr {$value & 1}]
    }
    return $count
}

# Switch name of holder n in a phase
proc seq::holder {number phase} {
    expr {$number == 1 && $phase eq "signal" ? "s5" : "s$number"}
}

# Planned windows of one line, in cycles from the clock edge that takes
# start, up to span cycles. Returns a dict of closed (high) windows for every
# signal, the slot windows, and the line length.
proc seq::plan {order gain span} {
    variable windows
    variable output_gap
    variable signals
    if {![dict exists $windows $gain]} {
        error "the plan has no gain $gain"
    }
    dict with windows $gain {}
    set tree [tree $order]

    set plan [dict create]
    foreach name $signals {
        dict set plan $name {}
    }
    set slots {}
    set signal_end [expr {$setup + 2 * $order * $slot + $transfer}]
    set length [expr {$signal_end + $subtract + $buffer}]
    if {$span < $length} {
        error "a span of $span cycles is shorter than the $length-cycle line"
    }

    foreach phase {reset signal} first [list $setup [expr {$setup + $order * $slot + $transfer}]] {
        for {set k 0} {$k < $order} {incr k} {
            set begin [expr {$first + $k * $slot}]
            lappend slots [list $phase $k $begin [expr {$begin + $slot}]]
            lassign [lindex $tree $k] target pairs
            dict lappend plan s0 [list $begin [expr {$begin + $hold + 1}]]
            dict lappend plan [holder $target $phase] [list $begin [expr {$begin + $hold}]]
            set pulse [expr {$begin + $hold + 3}]
            foreach pair $pairs {
                foreach number $pair {
                    dict lappend plan [holder $number $phase] [list $pulse [expr {$pulse + 2}]]
                }
                incr pulse 3
            }
        }
    }

    # The output clamp must hold the amplifier output through every reset
    # hold and be released before the transfer. It is enabled with the first
    # reset sample and released one cycle after the track switch opens on
    # the last, ahead of that slot's first share.
    set reset_tracks [lrange [dict get $plan s0] 0 $order-1]
    dict set plan clamp  [list [list [lindex $reset_tracks 0 0] [expr {[lindex $reset_tracks end 1] + 1}]]]

    dict set plan s7     [list [list $output_gap $signal_end]]
    dict set plan s6     [list [list [expr {$signal_end + $output_gap}] $span]]
    dict set plan sample [list [list [expr {$signal_end + $subtract}] $length]]
    dict set plan busy   [list [list 0 $length]]
    foreach name $signals {
        dict set plan $name [merge [dict get $plan $name]]
    }
    return [dict create windows $plan slots $slots length $length]
}

# Windows sorted, with touching or overlapping ones joined
proc seq::merge {windows} {
    set joined {}
    foreach window [lsort -real -index 0 $windows] {
        lassign $window begin end
        if {[llength $joined] && $begin <= [lindex $joined end 1]} {
            lset joined end 1 [expr {max([lindex $joined end 1], $end)}]
        } else {
            lappend joined $window
        }
    }
    return $joined
}

# -----------------------------------------------------------------------------
# Log
# -----------------------------------------------------------------------------

# The testbench log as a dict: clock (ns), lines (order, gain, zero, levels,
# strobes), edges of each signal (time, value) and end (ns)
proc seq::read_log {path} {
    if {![file readable $path]} {
        error "no log at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set log [dict create lines {}]
    set edges [dict create]
    set number 0
    foreach row [split [string trimright $text "\n"] "\n"] {
        incr number
        set fields [regexp -all -inline {\S+} $row]
        set where "line $number of [file tail $path]"
        if {[dict exists $log end]} {
            error "$where follows the end record"
        }
        switch -regexp -matchvar match -- $row {
            {^clock (\S+)$} {
                if {$number != 1} {
                    error "$where: the clock record must come first"
                }
                dict set log clock [positive [lindex $match 1] $where]
            }
            {^line (2|4|8) (16|64) (\S+)$} {
                lassign $match - order gain zero
                dict lappend log lines [dict create order $order gain $gain \
                    zero [number $zero $where] levels {} strobes {}]
            }
            {^level (reset|signal) ([0-7]) (\S+) (\S+) (\S+)$} {
                lassign $match - phase k level begin end
                set record [list $phase $k [number $level $where] [number $begin $where] [number $end $where]]
                amend log levels $record $where
            }
            {^strobe (\S+) (\S+) (\S+)$} {
                lassign $match - time output vcm
                set record [list [number $time $where] [number $output $where] [number $vcm $where]]
                if {[llength [dict get $log lines]]} {
                    amend log strobes $record $where
                }
            }
            {^edge (s[0-8]|clamp|sample|busy) ([01xz]) (\S+)$} {
                lassign $match - name value time
                dict lappend edges $name [list [number $time $where] $value]
            }
            {^end (\S+)$} {
                dict set log end [number [lindex $match 1] $where]
            }
            default {
                error "$where is not understood: '$row'"
            }
        }
    }
    if {![dict exists $log clock]} {
        error "[file tail $path] has no clock record"
    }
    if {![dict exists $log end]} {
        error "[file tail $path] has no end record, so the run stopped early"
    }
    dict set log edges $edges
    return $log
}

proc seq::number {text where} {
    if {![string is double -strict $text] || [string match -nocase *n* $text]} {
        error "$where: '$text' is not a number"
    }
    return $text
}

proc seq::positive {text where} {
    if {[number $text $where] <= 0} {
        error "$where: '$text' is not positive"
    }
    return $text
}

# Add a level or strobe record to the last line of the log
proc seq::amend {name key record where} {
    upvar 1 $name log
    set lines [dict get $log lines]
    if {[llength $lines] == 0} {
        error "$where comes before any line record"
    }
    set last [lindex $lines end]
    dict lappend last $key $record
    lset lines end $last
    dict set log lines $lines
}

# -----------------------------------------------------------------------------
# Windows seen
# -----------------------------------------------------------------------------

# High windows of one signal in cycles from zero, cut to [0, span), and
# whether it was ever x or z there. The state before its first edge is
# unknown.
proc seq::seen {edges zero period span} {
    set windows {}
    set unknown 0
    set state x
    set since -Inf
    foreach edge [concat $edges [list [list Inf x]]] {
        lassign $edge time value
        set cycle [cycles $time $zero $period]
        set begin [expr {max($since, 0)}]
        set end [expr {min($cycle, $span)}]
        if {$end > $begin} {
            if {$state eq "1"} {
                lappend windows [list $begin $end]
            } elseif {$state ne "0"} {
                set unknown 1
            }
        }
        set state $value
        set since $cycle
    }
    return [list [merge $windows] $unknown]
}

# Cycles from zero, whole where the time lies on the clock grid
proc seq::cycles {time zero period} {
    if {$time == Inf} {
        return Inf
    }
    set cycle [expr {(double($time) - $zero) / $period}]
    if {abs($cycle - round($cycle)) < 1e-6} {
        return [expr {round($cycle)}]
    }
    return $cycle
}

# One readable line where two window lists differ, or ""
proc seq::compare {label name seen planned} {
    set count [llength $planned]
    set differs [expr {[llength $seen] != $count}]
    for {set i 0} {$i < max([llength $seen], $count)} {incr i} {
        set got [lindex $seen $i]
        set want [lindex $planned $i]
        if {[llength $got] != 2 || [llength $want] != 2
            || [lindex $got 0] != [lindex $want 0] || [lindex $got 1] != [lindex $want 1]} {
            set differs 1
            break
        }
    }
    if {!$differs} {
        return ""
    }
    set got [expr {$got eq "" ? "no window" : "[lindex $got 0] to [lindex $got 1]"}]
    set want [expr {$want eq "" ? "no window" : "[lindex $want 0] to [lindex $want 1]"}]
    return "$label $name: [llength $seen] high windows where the plan has $count; window [expr {$i + 1}]\
        is $got where the plan has $want (cycles from the line start)"
}

# -----------------------------------------------------------------------------
# Break-before-make
# -----------------------------------------------------------------------------

# Hand-overs closer than one cycle between two switches that touch the same
# capacitor or the bus. A hand-over is a switch B that closed first and
# opens first, and a switch A that closes while B is closed or less than a
# cycle after B opens. Switches that close together, or one inside the
# other's window, are no hand-over. windows holds each switch's high windows
# in cycles of the run, each with the label and start cycle of its line.
proc seq::handovers {windows} {
    set found {}
    foreach {closing nodes} $cms::touches {
        foreach {opening others} $cms::touches {
            if {$opening eq $closing} {
                continue
            }
            set shared {}
            foreach node $nodes {
                if {$node in $others} {
                    lappend shared $node
                }
            }
            if {![llength $shared]} {
                continue
            }
            foreach a [dict get $windows $closing] {
                foreach b [dict get $windows $opening] {
                    lassign $a a_begin a_end label start
                    lassign $b b_begin b_end
                    if {$b_begin < $a_begin && $a_begin - $b_end < 1 && $b_end < $a_end} {
                        lappend found "$label: $closing closes at cycle [format %g [expr {$a_begin - $start}]],\
                            [format %g [expr {$a_begin - $b_end}]] cycles after $opening opens\
                            (both on [join $shared {, }])"
                    }
                }
            }
        }
    }
    return $found
}

# -----------------------------------------------------------------------------
# Judge
# -----------------------------------------------------------------------------

# Failed checks of a log, one readable line each. expected lists the
# {order gain} lines that the log must hold, each once.
proc seq::judge {path {expected {}}} {
    variable lines
    variable signals
    variable tolerance
    if {![llength $expected]} {
        set expected $lines
    }
    set log [read_log $path]
    set period [dict get $log clock]
    set records [dict get $log lines]

    set found {}
    foreach record $records {
        lappend found [list [dict get $record order] [dict get $record gain]]
    }
    if {[lsort $found] ne [lsort $expected]} {
        error "[file tail $path] holds the lines {$found}, not {$expected}"
    }

    foreach name $signals {
        if {![dict exists $log edges $name]} {
            error "[file tail $path] has no edge of $name"
        }
    }

    set failures {}
    set switch_windows [dict create]
    foreach name {s0 s1 s2 s3 s4 s5 s6 s7 s8} {
        dict set switch_windows $name {}
    }
    for {set i 0} {$i < [llength $records]} {incr i} {
        set record [lindex $records $i]
        dict with record {}
        set label o${order}g$gain
        set next [expr {$i + 1 < [llength $records] ? [dict get [lindex $records $i+1] zero] : [dict get $log end]}]
        set span [expr {round((double($next) - $zero) / $period)}]
        set plan [plan $order $gain $span]

        # Stimulus must follow the plan, or the judgement means nothing
        check_levels $label $levels [dict get $plan slots] $zero $period $order

        # switch, clamp, strobe and busy windows
        foreach name $signals {
            lassign [seen [dict get $log edges $name] $zero $period $span] windows unknown
            if {$unknown} {
                lappend failures "$label $name: x or z during the line"
            }
            set message [compare $label $name $windows [dict get $plan windows $name]]
            if {$message ne ""} {
                lappend failures $message
            }
            if {$name in [dict keys $switch_windows]} {
                # hand-overs are judged in cycles of the whole run
                set offset [expr {round((double($zero) - [dict get [lindex $records 0] zero]) / $period)}]
                foreach window $windows {
                    dict lappend switch_windows $name [list [expr {[lindex $window 0] + $offset}] \
                        [expr {[lindex $window 1] + $offset}] $label $offset]
                }
            }
        }

        # output at the strobe
        if {[llength $strobes] != 1} {
            lappend failures "$label: [llength $strobes] strobes, so the output is not judged"
            continue
        }
        lassign [lindex $strobes 0] time output vcm
        set reset_levels {}
        set signal_levels {}
        foreach level [lsort -integer -index 1 $levels] {
            lappend [lindex $level 0]_levels [lindex $level 2]
        }
        set want [expr {$vcm + [measure::cms_expected $reset_levels $signal_levels]}]
        if {abs($output - $want) > $tolerance} {
            lappend failures [format "%s: output %.4f V at the strobe where the levels give %.4f V (%.2f mV off)" \
                $label $output $want [expr {1e3 * ($output - $want)}]]
        }
    }

    # Windows cut at line starts are joined again before the hand-overs
    set whole [dict create]
    dict for {name windows} $switch_windows {
        set joined {}
        foreach window [lsort -real -index 0 $windows] {
            if {[llength $joined] && [lindex $window 0] == [lindex $joined end 1]} {
                lset joined end 1 [lindex $window 1]
            } else {
                lappend joined $window
            }
        }
        dict set whole $name $joined
    }
    foreach handover [handovers $whole] {
        lappend failures $handover
    }
    return $failures
}

# The applied levels must be the plan's slots, one level each, and far
# enough apart that one sample dropped, repeated, or moved by half its
# weight shifts the result by at least twice the tolerance
proc seq::check_levels {label levels slots zero period order} {
    variable tolerance
    if {[llength $levels] != [llength $slots]} {
        error "$label: [llength $levels] applied levels for [llength $slots] planned slots"
    }
    foreach level [lsort -command slot_order $levels] slot $slots {
        lassign $level phase k value begin end
        lassign $slot plan_phase plan_k plan_begin plan_end
        set begin [expr {(double($begin) - $zero) / $period}]
        set end [expr {(double($end) - $zero) / $period}]
        if {$phase ne $plan_phase || $k != $plan_k || abs($begin - $plan_begin) > 1e-6 || abs($end - $plan_end) > 1e-6} {
            error "$label: level $phase $k applied from cycle [format %g $begin] to [format %g $end],\
                where the plan has $plan_phase slot $plan_k from $plan_begin to $plan_end"
        }
    }
    set values [lsort -real [lmap level $levels {lindex $level 2}]]
    for {set i 1} {$i < [llength $values]} {incr i} {
        set step [expr {[lindex $values $i] - [lindex $values $i-1]}]
        if {$step / (2.0 * $order) < 2 * $tolerance} {
            error [format "%s: levels %.4f and %.4f V lie too close for a slip of one sample to show" \
                $label [lindex $values $i-1] [lindex $values $i]]
        }
    }
}

proc seq::slot_order {a b} {
    set rank {reset 0 signal 1}
    set first [expr {[dict get $rank [lindex $a 0]] - [dict get $rank [lindex $b 0]]}]
    expr {$first != 0 ? $first : [lindex $a 1] - [lindex $b 1]}
}
