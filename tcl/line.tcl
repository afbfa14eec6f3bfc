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

# Amplifier output ahead of each instant, the levels that the holders take
proc line::levels {table times} {
    variable lead
    lmap time $times {measure::at $table v(xdut.aout) [expr {$time - $lead}]}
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
    return [dict create label $label expected $expected result $result error $error \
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
        lappend results [one $table $label $order $start $strobe $level $planned]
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
