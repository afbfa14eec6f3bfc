# =============================================================================
# line.tcl: whole-chain line figures from the line bench waveforms
# =============================================================================

namespace eval line {
    # one row a line, in the order the bench runs them: label, CMS order,
    # gain and the deck parameter of its first cycle
    variable modes {{o8g64 8 64 zero} {o2g16 2 16 zero2} {o4g16 4 16 zero4}}

    # ADC load settled: within a tenth of the 2 mV CMS limit
    variable adc_tolerance 0.2e-3

    # CMS error limit that a complete line must meet
    variable cms_limit 2e-3

    # buffer output after the strobe, once it has settled unloaded
    variable final_delay 0.9e-6

    # Levels are read this long before a planned hold, the clock edge on
    # which a bus switch opens. Its gate crosses half its swing about 2.5 ns
    # later and already injects into the node before that.
    variable lead 10e-9

    # Amplifier output a reading can come from: above 0.20 V and at least
    # 0.15 V below the core supply. A sample outside it is a dead or railed
    # amplifier; how far the output is from linear shows in the CMS error.
    # The bench sets vdd to the corner's; 1.08 V is the least.
    variable floor   0.20
    variable ceiling 0.15
    variable vdd     1.08

    # Dark lines, named dark_ and the label of the lit line of their mode.
    # The order-2 one follows a dark line, as the lit one follows a lit line.
    variable dark_parts {
        line_dark_o8g64 {{dark_o8g64 8 64 zero}}
        line_dark_o2g16 {{first_dark_o2g16 2 16 zero1} {dark_o2g16 2 16 zero2}}
    }

    # the dark line that the mismatch samples repeat: the main mode's
    variable sampled_dark_parts {
        line_dark_o8g64 {{dark_o8g64 8 64 zero}}
    }

    # least column step a chain gain is read from; a lit line moves COL by
    # about 3 mV at gain 64
    variable least_step 0.5e-3
}

# Sampling instants: a bus switch opening while the track switch is closed
proc line::holds {table level from to} {
    set found {}
    foreach gate {v(xdut.xcms.s1) v(xdut.xcms.s2) v(xdut.xcms.s3) v(xdut.xcms.s4) v(xdut.xcms.s5)} {
        foreach time [measure::edges $table $gate $level fall $from $to] {
            if {[measure::at $table v(xdut.xcms.s0) $time] > $level} {
                lappend found $time
            }
        }
    }
    return [lsort -real $found]
}

# Amplifier output ahead of each instant, the levels that the holders take,
# or another node read the same way
proc line::levels {table times {node v(xdut.aout)}} {
    variable lead
    lmap time $times {measure::at $table $node [expr {$time - $lead}]}
}

# Figures of one line between its busy edges. The expected result takes the
# amplifier output ahead of the holds that the plan names; the network's own
# holds are only counted, because their instants say nothing of the slot
# they took.
proc line::one {table label order start strobe level planned} {
    variable adc_tolerance
    variable cms_limit
    variable final_delay
    variable lead

    set holds [holds $table $level $start $strobe]
    if {[llength $holds] != 2 * $order} {
        error "$label: [llength $holds] sampling instants, not [expr {2 * $order}]"
    }
    if {[lindex $planned 0] <= $start || [lindex $planned end] >= $strobe} {
        error "$label: the planned holds do not lie between the line's start and strobe"
    }
    set reset [levels $table [lrange $planned 0 $order-1]]
    set signal [levels $table [lrange $planned $order end]]
    set low $line::floor
    set high [expr {$line::vdd - $line::ceiling}]
    foreach value [concat $reset $signal] {
        if {$value < $low || $value > $high} {
            error "$label: the amplifier output reads [format %.3f $value] V at a planned hold, outside [format %.2f $low] to [format %.2f $high] V"
        }
    }
    set expected [measure::cms_expected $reset $signal]
    set column [measure::cms_expected [levels $table [lrange $planned 0 $order-1] v(col)] \
        [levels $table [lrange $planned $order end] v(col)]]
    set read [expr {$strobe - $lead}]
    set result [expr {[measure::at $table v(xdut.x) $read] - [measure::at $table v(xdut.vcm) $read]}]
    set error [expr {abs($result - $expected)}]

    # ADC load just ahead of the strobe, before its switch opens and
    # injects, against the buffer output once settled
    set final [measure::at $table v(out) [expr {$strobe + $final_delay}]]
    set held [measure::at $table v(adc) $read]
    set settled $start
    foreach time [dict get $table [dict get $table _scale]] value [dict get $table v(adc)] {
        if {$time >= $start && $time <= $read && abs($value - $final) > $adc_tolerance} {
            set settled $time
        }
    }

    # buffer gain over the subtraction step
    set before [expr {[lindex $holds end] + 100e-9}]
    set step_in [expr {[measure::at $table v(xdut.x) $read] - [measure::at $table v(xdut.x) $before]}]
    set step_out [expr {[measure::at $table v(out) $read] - [measure::at $table v(out) $before]}]

    # column source headroom while the reset samples are taken
    set headroom Inf
    foreach time [lrange $holds 0 $order-1] {
        set headroom [expr {min($headroom, [measure::at $table v(vddh) $time] - [measure::at $table v(col) $time])}]
    }

    set complete [expr {abs($held - $final) <= $adc_tolerance && $error <= $cms_limit}]
    return [dict create label $label expected $expected result $result error $error column $column \
        time [expr {$strobe - $start}] settled [expr {$settled - $start}] \
        adc_error [expr {$held - $final}] complete $complete \
        buffer_gain [expr {abs($step_in) > 1e-3 ? $step_out / $step_in : "none"}] \
        headroom $headroom reset $reset signal $signal]
}

# Start and strobe of each named line, and the gate level of the bus
# switches: half of VDDH
proc line::spans {table labels} {
    set level [expr {0.5 * [measure::at $table v(vddh) [lindex [dict get $table [dict get $table _scale]] end]]}]
    set starts [measure::edges $table v(busy) 0.5 rise]
    set ends [measure::edges $table v(sample) 0.5 fall]
    if {[llength $starts] != [llength $labels] || [llength $ends] != [llength $labels]} {
        error "[llength $starts] line starts and [llength $ends] strobes, not [llength $labels] of each"
    }
    set spans {}
    foreach label $labels start $starts strobe $ends {
        if {$strobe <= $start} {
            error "$label: strobe at $strobe before the line starts at $start"
        }
        lappend spans [list $start $strobe]
    }
    return [list $level $spans]
}

# params are the deck's parameters; zero in the decks is the edge after the
# one that takes start
proc line::analyse {table params {modes {}}} {
    if {$modes eq ""} {
        set modes $line::modes
    }
    set cycle [measure::param $params cycle]
    lassign [spans $table [lmap mode $modes {lindex $mode 0}]] level spans
    set results {}
    foreach mode $modes span $spans {
        lassign $mode label order gain zero
        lassign $span start strobe
        set first [expr {[measure::param $params $zero] - $cycle}]
        set planned [measure::hold_instants $first $cycle $gain $order]
        set result [one $table $label $order $start $strobe $level $planned]
        dict set result order $order
        dict set result gain $gain
        lappend results $result
    }
    return $results
}

# Lines of every part that a bench ran: parts are deck name and modes, decks
# the composed deck of each, and each part's table lies in folder
proc line::analyse_parts {decks folder parts} {
    set results {}
    foreach {part modes} $parts {
        if {[catch {
            set params [measure::read_deck [dict get $decks $part]]
            set table [measure::read_table [file join $folder $part.txt]]
            lappend results {*}[analyse $table $params $modes]
        } message]} {
            error "$part: $message"
        }
    }
    return $results
}

# Power figure that the order-8 part prints in its log
proc line::power {log} {
    if {![regexp -line {^power_mw\s*=\s*(\S+)\s*$} $log -> power] || ![measure::finite $power]} {
        error "the order-8 part printed no power"
    }
    return $power
}

# Power of each supply that the order-8 part prints: core, then pixel and
# buffer rail
proc line::supply_power {log} {
    set found {}
    foreach name {power_vdd_mw power_vddh_mw} {
        if {![regexp -line "^$name\\s*=\\s*(\\S+)\\s*$" $log -> value] || ![measure::finite $value]} {
            error "the order-8 part printed no $name"
        }
        lappend found $value
    }
    return $found
}

# A line that is not complete gets no time: the bench says why instead
proc line::report {results} {
    set headroom Inf
    foreach result $results {
        set label [dict get $result label]
        measure::figure error_${label}_mv [expr {1e3 * [dict get $result error]}]
        measure::figure expected_${label}_mv [expr {1e3 * [dict get $result expected]}]
        measure::figure adc_error_${label}_mv [expr {1e3 * [dict get $result adc_error]}]
        measure::figure adc_settled_${label}_us [expr {1e6 * [dict get $result settled]}]
        if {[dict get $result complete]} {
            measure::figure time_${label}_us [expr {1e6 * [dict get $result time]}]
        } else {
            puts "line $label not complete at the strobe: CMS error [format %.3f [expr {1e3 * [dict get $result error]}]] mV, ADC load [format %.3f [expr {1e3 * [dict get $result adc_error]}]] mV from its final value; no line time"
        }
        set headroom [expr {min($headroom, [dict get $result headroom])}]
    }
    set gain [dict get [lindex $results 0] buffer_gain]
    if {$gain ne "none"} {
        measure::figure buffer_gain $gain
    }
    measure::figure col_headroom_v $headroom
}

# -----------------------------------------------------------------------------
# Dark lines and chain gain
# -----------------------------------------------------------------------------

# Network output of a lit line against the dark line of its mode, over the
# column step between them. The dark line takes out the offset and what the
# column drifts with no charge. The amplifier inverts, so the ratio is
# negated.
proc line::chain_gain {lit dark} {
    variable least_step
    set label [dict get $lit label]
    foreach key {order gain} {
        if {[dict get $lit $key] != [dict get $dark $key]} {
            error "$label and [dict get $dark label] differ in $key"
        }
    }
    set step [expr {[dict get $lit column] - [dict get $dark column]}]
    if {abs($step) < $least_step} {
        error "$label: column step of [format %.3f [expr {1e3 * $step}]] mV over its dark line, too small for a gain"
    }
    return [expr {([dict get $dark result] - [dict get $lit result]) / $step}]
}

# Dark result referred to the column input by the nominal gain: the column
# step, reset minus signal, that would read the same
proc line::dark_level {dark} {
    expr {-[dict get $dark result] / [dict get $dark gain]}
}

proc line::report_dark {results} {
    set count 0
    foreach result $results {
        set label [dict get $result label]
        if {[string match dark_* $label]} {
            measure::figure ${label}_uv [expr {1e6 * [dark_level $result]}]
            incr count
        }
    }
    if {$count == 0} {
        error "no dark line among [join [lmap result $results {dict get $result label}] {, }]"
    }
}

# Chain gain of each named mode beside its ideal figure. It is read at the
# network output, ahead of the buffer, so the ideal is the nominal
# closed-loop gain.
proc line::report_gain {results labels} {
    set found {}
    foreach result $results {
        dict set found [dict get $result label] $result
    }
    foreach label $labels {
        foreach name [list $label dark_$label] {
            if {![dict exists $found $name]} {
                error "no line $name for the chain gain"
            }
        }
        set nominal [dict get $found $label gain]
        set gain [chain_gain [dict get $found $label] [dict get $found dark_$label]]
        measure::figure gain_$label $gain
        measure::figure gain_nominal_$label $nominal
        measure::figure gain_gap_${label}_pct [expr {100.0 * ($gain / $nominal - 1)}]
    }
}
