# =============================================================================
# model.tcl: parameters of the chain model from the block runs
# =============================================================================

namespace eval model {
    # settling tail fitted between these shares of the step
    variable tail_from 0.10
    variable tail_to   0.01

    # sense-node span about the line's level that the pixel follower's
    # gain is fitted over
    variable pixel_window 0.02

    # autozero release in cycles after the edge that takes start, by gain,
    # as in rtl/cms_sequencer.sv
    variable release {64 100 16 75}

    # The column's settling is fitted from 100 ns after the release, past
    # the release's kick on COL and the first staircase step of the line.
    variable settling_skip 100e-9

    # time constants searched, and the search's steps
    variable settling_shortest 10e-9
    variable settling_longest  10e-6
    variable settling_steps    60

    # levels read ahead of a clock edge, as the line bench reads them
    variable lead 10e-9
}

# -----------------------------------------------------------------------------
# Column amplifier
# -----------------------------------------------------------------------------

# Capacitor ratio R behind a closed-loop gain G at open-loop gain A0, from
# G = R / (1 + (1 + R) / A0)
proc model::ratio {gain open_loop_db} {
    set open_loop [expr {10.0 ** ($open_loop_db / 20.0)}]
    if {$gain <= 1 || $open_loop <= $gain} {
        error "closed-loop gain $gain does not fit an open-loop gain of $open_loop_db dB"
    }
    return [expr {$gain * ($open_loop + 1.0) / ($open_loop - $gain)}]
}

# Gain-bandwidth that gives a closed-loop time constant tau at ratio R
proc model::gbw {ratio tau} {
    if {$tau <= 0} {
        error "settling time constant $tau is not positive"
    }
    return [expr {(1.0 + $ratio) / (2.0 * acos(-1) * $tau)}]
}

# Slew rate and the time constant of the settling tail after a step at
# start: the steepest slope, and the tail's fall from 10 % to 1 % of the
# step about the final value at end
proc model::settling {table name start end} {
    variable tail_from
    variable tail_to
    set scale [dict get $table [dict get $table _scale]]
    set values [dict get $table $name]
    set final [measure::at $table $name $end]
    set step [expr {$final - [measure::at $table $name $start]}]
    if {abs($step) < 1e-3} {
        error "$name moves only [format %.3g [expr {1e3 * $step}]] mV after the step"
    }
    set slew 0.0
    set previous {}
    set upper {}
    set lower {}
    foreach time $scale value $values {
        if {$time < $start || $time > $end} {
            continue
        }
        if {$previous ne ""} {
            lassign $previous before level
            if {$time > $before} {
                set slew [expr {max($slew, abs($value - $level) / ($time - $before))}]
            }
        }
        set previous [list $time $value]
        set share [expr {abs($final - $value) / abs($step)}]
        if {$share > $tail_from} {
            set upper $time
            set lower {}
        } elseif {$share > $tail_to} {
            set lower $time
        }
    }
    if {$upper eq "" || $lower eq "" || $lower <= $upper} {
        error "$name has no settling tail from [expr {100 * $tail_from}] % to [expr {100 * $tail_to}] % of its step"
    }
    set tau [expr {($lower - $upper) / log($tail_from / $tail_to)}]
    return [list $slew $tau]
}

# -----------------------------------------------------------------------------
# CMS network
# -----------------------------------------------------------------------------

# Attenuation and offset of the network from a staircase and a dark line:
# result = attenuation * expected + injection
proc model::holder {stair_result stair_expected dark_result dark_expected} {
    set span [expr {$stair_expected - $dark_expected}]
    if {abs($span) < 10e-3} {
        error "the staircase and the dark line expect only [format %.3g [expr {1e3 * $span}]] mV apart"
    }
    set attenuation [expr {($stair_result - $dark_result) / $span}]
    return [list $attenuation [expr {$dark_result - $attenuation * $dark_expected}]]
}

# -----------------------------------------------------------------------------
# Pixel follower and column
# -----------------------------------------------------------------------------

# COL less the static follower, COL0 + g (FD - FD0), at one instant
proc model::column_excess {table pixel time} {
    lassign $pixel gain fd_level col_level
    set static [expr {$col_level + $gain * ([measure::at $table v(fd) $time] - $fd_level)}]
    return [expr {[measure::at $table v(col) $time] - $static}]
}

# Level and size of level + size exp(-(t - start) / tau) at one tau, by a
# least-squares line, and the sum of the squared errors left
proc model::exponential_line {times values start tau} {
    set xs [lmap time $times {expr {exp(-($time - $start) / $tau)}}]
    lassign [measure::line_fit $xs $values] size x_mean y_mean
    set level [expr {$y_mean - $size * $x_mean}]
    set error 0.0
    foreach x $xs value $values {
        set error [expr {$error + ($value - $level - $size * $x) ** 2}]
    }
    return [list $error $level $size]
}

# Least-squares fit of level + size exp(-(t - start) / tau): tau by a
# golden-section search on its logarithm
proc model::exponential_fit {times values start} {
    variable settling_shortest
    variable settling_longest
    variable settling_steps
    if {[llength $times] < 3 || [llength $times] != [llength $values]} {
        error "an exponential fit needs at least three times and values of equal count"
    }
    set sorted [lsort -real $values]
    set low [lindex $sorted 0]
    set high [lindex $sorted end]
    if {$high - $low < 1e-6} {
        error "the values move only [format %.3g [expr {1e6 * ($high - $low)}]] uV"
    }

    set ratio [expr {(sqrt(5.0) - 1.0) / 2.0}]
    set a [expr {log($settling_shortest)}]
    set b [expr {log($settling_longest)}]
    set c [expr {$b - $ratio * ($b - $a)}]
    set d [expr {$a + $ratio * ($b - $a)}]
    set error_c [lindex [exponential_line $times $values $start [expr {exp($c)}]] 0]
    set error_d [lindex [exponential_line $times $values $start [expr {exp($d)}]] 0]
    for {set step 0} {$step < $settling_steps} {incr step} {
        if {$error_c < $error_d} {
            set b $d
            set d $c
            set error_d $error_c
            set c [expr {$b - $ratio * ($b - $a)}]
            set error_c [lindex [exponential_line $times $values $start [expr {exp($c)}]] 0]
        } else {
            set a $c
            set c $d
            set error_c $error_d
            set d [expr {$a + $ratio * ($b - $a)}]
            set error_d [lindex [exponential_line $times $values $start [expr {exp($d)}]] 0]
        }
    }

    set tau [expr {exp(($a + $b) / 2.0)}]
    if {$tau < 1.05 * $settling_shortest || $tau > $settling_longest / 1.05} {
        error "no time constant from [format %.3g $settling_shortest] to [format %.3g $settling_longest] s fits"
    }
    lassign [exponential_line $times $values $start $tau] error level size
    return [list $level $size $tau]
}

# Column settling after the autozero release: how far COL sits above the
# static follower at the release, against where it sits at the holds, and
# the time constant of its approach, fitted from skip after the release to
# the end of the window
proc model::column_settling {table pixel release end holds} {
    variable settling_skip
    variable lead
    set scale [measure::column $table [dict get $table _scale]]
    set times {}
    set excess {}
    foreach time $scale {
        if {$time >= $release + $settling_skip && $time <= $end} {
            lappend times $time
            lappend excess [column_excess $table $pixel $time]
        }
    }
    if {[llength $times] < 3} {
        error "the line has fewer than three points from [format %.4g [expr {$release + $settling_skip}]] to [format %.4g $end] s"
    }
    if {[llength $holds] == 0} {
        error "no hold to take the settled column from"
    }
    lassign [exponential_fit $times $excess $release] level size tau

    set released [column_excess $table $pixel [expr {$release - $lead}]]
    set settled [measure::mean [lmap hold $holds {column_excess $table $pixel [expr {$hold - $lead}]}]]
    set settling [expr {$released - $settled}]
    if {$size * $settling <= 0} {
        error "COL settles by [format %.3f [expr {1e3 * $settling}]] mV from the release to the holds, but the fit after the release moves it by [format %.3f [expr {1e3 * $size}]] mV"
    }
    return [list $settling $tau]
}

# Autozero release of a line whose start is taken at first
proc model::release_instant {first cycle gain} {
    variable release
    if {![dict exists $release $gain]} {
        error "no autozero release for gain $gain"
    }
    return [expr {$first + [dict get $release $gain] * $cycle}]
}

# -----------------------------------------------------------------------------
# Model run
# -----------------------------------------------------------------------------

# Plusargs of the model from a dict of parameter names and values
proc model::plusargs {parameters} {
    set arguments {}
    dict for {name value} $parameters {
        if {![measure::finite $value]} {
            error "model parameter $name is not a number: '$value'"
        }
        lappend arguments +$name=$value
    }
    return $arguments
}

# Figures and holds that the model testbench printed
proc model::read_log {log} {
    set result [dict create holds {}]
    foreach line [split $log "\n"] {
        if {[regexp {^hold\s+(\S+)\s+ns\s+aout\s+(\S+)\s*$} $line -> time level]} {
            dict lappend result holds [list [expr {$time * 1e-9}] $level]
        } elseif {[regexp {^(model_\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {![measure::finite $value]} {
                error "the model printed $name = $value"
            }
            dict set result $name $value
        } elseif {[regexp -nocase {error|fatal} $line]} {
            error "the model run says: $line"
        }
    }
    foreach name {model_result_v model_output_v} {
        if {![dict exists $result $name]} {
            error "the model printed no $name"
        }
    }
    return $result
}

# Mean offset of the model's held levels from the transistors', and the
# greatest difference left once it is taken off
proc model::hold_offset {model transistor} {
    if {[llength $model] != [llength $transistor] || [llength $model] == 0} {
        error "the model held [llength $model] levels and the transistors [llength $transistor]"
    }
    set offset [measure::mean [lmap one $model other $transistor {expr {$one - $other}}]]
    set worst 0.0
    foreach one $model other $transistor {
        set worst [expr {max($worst, abs($one - $other - $offset))}]
    }
    return [list $offset $worst]
}

# Largest difference between the model's held levels and the transistors',
# nothing taken off
proc model::hold_agreement {model transistor} {
    if {[llength $model] != [llength $transistor] || [llength $model] == 0} {
        error "the model held [llength $model] levels and the transistors [llength $transistor]"
    }
    set worst 0.0
    foreach one $model other $transistor {
        set worst [expr {max($worst, abs($one - $other))}]
    }
    return $worst
}

# Mean of a column between two points of the scale
proc model::mean_between {table name from to} {
    set values {}
    foreach x [dict get $table [dict get $table _scale]] y [measure::column $table $name] {
        if {$x >= $from && $x <= $to} {
            lappend values $y
        }
    }
    if {[llength $values] == 0} {
        error "$name has no point from $from to $to"
    }
    return [measure::mean $values]
}

# Pairs whose x lies within half a span of a centre
proc model::window {xs ys centre span} {
    set inner {}
    set outer {}
    foreach x $xs y $ys {
        if {abs($x - $centre) <= $span / 2.0} {
            lappend inner $x
            lappend outer $y
        }
    }
    return [list $inner $outer]
}
