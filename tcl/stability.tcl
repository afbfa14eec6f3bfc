# =============================================================================
# stability.tcl: loop breaks in cell copies, loop gain margins
# =============================================================================

namespace eval stability {
    # Bench-only break elements. At 1 kHz the inductor passes 0.16 fS, far
    # below the 1 nS of a 164 fF Cf into the floating summing node; 1e9 H
    # passed 16 pS at 10 Hz and tilted the main loop's phase there.
    variable break_inductance 1T
    variable break_capacitance 1

    variable mos_models {^sg13_(lv|hv)_(n|p)mos$}
}

# -----------------------------------------------------------------------------
# Netlist cards
# -----------------------------------------------------------------------------

# Cards of a SPICE text, continuation lines joined, comments and blanks dropped
proc stability::cards {text} {
    set cards {}
    foreach line [split $text "\n"] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {![llength $cards]} {
                error "continuation line before any card: '$line'"
            }
            lset cards end "[lindex $cards end] [string trim [string range $line 1 end]]"
            continue
        }
        lappend cards $line
    }
    return $cards
}

# The cards of one subcircuit, its .subckt and .ends cards included
proc stability::subckt {cards cell} {
    set start -1
    set index 0
    foreach card $cards {
        set words [regexp -all -inline {\S+} $card]
        if {[string equal -nocase [lindex $words 0] .subckt]
                && [string equal -nocase [lindex $words 1] $cell]} {
            if {$start >= 0} {
                error "subcircuit $cell is defined twice"
            }
            set start $index
        } elseif {$start >= 0 && [string equal -nocase [lindex $words 0] .ends]} {
            return [lrange $cards $start $index]
        } elseif {$start >= 0 && [string equal -nocase [lindex $words 0] .subckt]} {
            error "subcircuit $cell holds a nested .subckt"
        }
        incr index
    }
    if {$start < 0} {
        error "no subcircuit $cell in the netlist"
    }
    error "subcircuit $cell has no .ends"
}

# A MOS card as a dict of name, drain, gate, source, bulk and model, or ""
proc stability::mos {card} {
    variable mos_models
    set words [regexp -all -inline {\S+} $card]
    if {[string toupper [string index [lindex $words 0] 0]] ni {X M}} {
        return ""
    }
    if {[llength $words] < 6 || ![regexp -nocase $mos_models [lindex $words 5]]} {
        return ""
    }
    lassign $words name drain gate source bulk model
    return [dict create name $name drain $drain gate $gate source $source bulk $bulk model $model]
}

# Index in the cards of the one MOS whose gate is on a net (and drain on
# another, where given)
proc stability::find_driven {cards gate {drain ""}} {
    set found {}
    set index 0
    foreach card $cards {
        set device [mos $card]
        if {$device ne "" && [string equal -nocase [dict get $device gate] $gate]
                && ($drain eq "" || [string equal -nocase [dict get $device drain] $drain]
                    || [string equal -nocase [dict get $device source] $drain])} {
            lappend found $index
        }
        incr index
    }
    set what "gate on $gate[expr {$drain eq "" ? "" : " and drain on $drain"}]"
    if {[llength $found] == 0} {
        error "no MOS with its $what"
    }

    # An extracted device comes as one card a finger, its drain and source
    # in either order. Several cards are one device only if they agree.
    set first [mos [lindex $cards [lindex $found 0]]]
    set names {}
    set alike 1
    foreach index $found {
        set device [mos [lindex $cards $index]]
        lappend names [dict get $device name]
        if {[string tolower [dict get $device model]] ne [string tolower [dict get $first model]]
                || [string tolower [dict get $device bulk]] ne [string tolower [dict get $first bulk]]
                || [lsort [string tolower [list [dict get $device drain] [dict get $device source]]]]
                   ne [lsort [string tolower [list [dict get $first drain] [dict get $first source]]]]
                || [length [lindex $cards $index]] ne [length [lindex $cards [lindex $found 0]]]} {
            set alike 0
        }
    }
    if {!$alike} {
        error "[llength $found] MOS with their $what are not fingers of one device: [join $names {, }]"
    }
    return $found
}

# Gate length of a MOS card, as written
proc stability::length {card} {
    if {![regexp -nocase {\yl=(\S+)} $card -> value]} {
        error "no gate length in '$card'"
    }
    return [string tolower $value]
}

# Every net named on the cards of a subcircuit, lower case
proc stability::nets {cards} {
    set nets {}
    foreach card $cards {
        foreach word [lrange [regexp -all -inline {\S+} $card] 1 end] {
            if {[string first = $word] < 0} {
                dict set nets [string tolower $word] 1
            }
        }
    }
    return [dict keys $nets]
}

# -----------------------------------------------------------------------------
# Loop break
# -----------------------------------------------------------------------------

# A copy of a cell, renamed, in which the gate of the device driven by a
# net is cut from it. An inductor closes the loop at DC and a capacitor
# from loop_inject drives the cut gate at AC. A replica of the device keeps
# the gate's load on the driving net: its drain, source and bulk sit on
# bench copies of the cut device's own terminals, so it sees the same bias
# and swing and loads no node but the driving net. Three ports are added:
# loop_inject, loop_cut and loop_probe, a copy of the driving net for the
# bench to read.
proc stability::cut_copy {text cell copy gate {drain ""}} {
    variable break_inductance
    variable break_capacitance
    set body [subckt [cards $text] $cell]
    set nets [nets $body]
    if {[string tolower $gate] ni $nets} {
        error "no net $gate in $cell"
    }
    set added {loop_inject loop_cut loop_probe loop_drain loop_source loop_bulk}
    foreach name $added {
        if {$name in $nets} {
            error "$cell already has a net $name"
        }
    }
    set indices [find_driven $body $gate $drain]
    set device [mos [lindex $body [lindex $indices 0]]]

    set header [regexp -all -inline {\S+} [lindex $body 0]]
    set lines [list [join [concat .subckt $copy [lrange $header 2 end] loop_inject loop_cut loop_probe]]]
    for {set position 1} {$position < [llength $body] - 1} {incr position} {
        if {$position in $indices} {
            set words [regexp -all -inline {\S+} [lindex $body $position]]
            set finger [mos [lindex $body $position]]
            set ends {loop_drain loop_source}
            if {![string equal -nocase [dict get $finger drain] [dict get $device drain]]} {
                set ends {loop_source loop_drain}
            }
            lappend lines [join [lreplace $words 2 2 loop_cut]] \
                [join [lreplace $words 0 4 [dict get $finger name]_replica [lindex $ends 0] $gate [lindex $ends 1] loop_bulk]]
        } else {
            lappend lines [lindex $body $position]
        }
    }
    lappend lines "Lloop_break $gate loop_cut $break_inductance" \
        "Cloop_break loop_inject loop_cut $break_capacitance" \
        "Eloop_drain loop_drain 0 [dict get $device drain] 0 1" \
        "Eloop_source loop_source 0 [dict get $device source] 0 1" \
        "Eloop_bulk loop_bulk 0 [dict get $device bulk] 0 1" \
        "Eloop_probe loop_probe 0 $gate 0 1" \
        ".ends $copy"
    return [join $lines "\n"]
}

# -----------------------------------------------------------------------------
# Margins
# -----------------------------------------------------------------------------

# Crossover frequency and phase margin of a loop gain given as real and
# imaginary parts against rising frequency. The loop gain must be above
# unity and near zero phase at the lowest frequency, which catches a break
# read with the wrong sign. Where the gain crosses unity more than once,
# the crossing with the least margin is returned.
proc stability::margin {frequencies reals imaginaries} {
    set count [llength $frequencies]
    if {$count < 3 || [llength $reals] != $count || [llength $imaginaries] != $count} {
        error "loop gain needs at least three points of frequency, real and imaginary part"
    }
    set pi [expr {acos(-1)}]
    set magnitudes {}
    set phases {}
    set previous ""
    set last 0.0
    foreach f $frequencies re $reals im $imaginaries {
        if {$f <= $last} {
            error "loop gain frequencies are not rising at $f Hz"
        }
        set last $f
        set phase [expr {atan2($im, $re) * 180.0 / $pi}]
        if {$previous ne ""} {
            while {$phase - $previous > 180.0} {
                set phase [expr {$phase - 360.0}]
            }
            while {$phase - $previous < -180.0} {
                set phase [expr {$phase + 360.0}]
            }
        }
        lappend magnitudes [expr {hypot($re, $im)}]
        lappend phases $phase
        set previous $phase
    }
    if {[lindex $magnitudes 0] <= 1.0} {
        error "loop gain [format %.3g [lindex $magnitudes 0]] is not above unity at [lindex $frequencies 0] Hz"
    }
    if {abs([lindex $phases 0]) > 45.0} {
        error "loop gain phase [format %.1f [lindex $phases 0]] deg at [lindex $frequencies 0] Hz: the loop gain is not positive there"
    }

    set best ""
    for {set i 1} {$i < $count} {incr i} {
        set m0 [lindex $magnitudes $i-1]
        set m1 [lindex $magnitudes $i]
        if {($m0 - 1.0) * ($m1 - 1.0) > 0 || $m0 == $m1} {
            continue
        }
        if {$m1 == 1.0 && $i + 1 < $count} {
            continue
        }
        set x0 [expr {log([lindex $frequencies $i-1])}]
        set x1 [expr {log([lindex $frequencies $i])}]
        set share [expr {log($m0) / (log($m0) - log($m1))}]
        set fc [expr {exp($x0 + $share * ($x1 - $x0))}]
        set phase [expr {[lindex $phases $i-1] + $share * ([lindex $phases $i] - [lindex $phases $i-1])}]
        set pm [expr {180.0 + $phase}]
        if {$best eq "" || $pm < [dict get $best pm]} {
            set best [dict create crossover $fc pm $pm]
        }
    }
    if {$best eq ""} {
        error "loop gain does not fall to unity below [lindex $frequencies end] Hz"
    }
    return $best
}

# The name and value of the least value in a dict of name and value
proc stability::least {values} {
    if {![dict size $values]} {
        error "no values to pick the least of"
    }
    set name ""
    dict for {key value} $values {
        if {$name eq "" || $value < $least} {
            set name $key
            set least $value
        }
    }
    return [list $name $least]
}

# -----------------------------------------------------------------------------
# Kicks
# -----------------------------------------------------------------------------

# How far a column is from its level just ahead of an edge, a delay after it
proc stability::kick_error {table name edge delay} {
    set before [measure::at $table $name [expr {$edge - 2e-9}]]
    set after [measure::at $table $name [expr {$edge + $delay}]]
    return [expr {$after - $before}]
}
