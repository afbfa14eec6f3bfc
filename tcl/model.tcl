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
# Pixel follower
# -----------------------------------------------------------------------------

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
