# =============================================================================
# cms.tcl: sampling instants, CMS result and switch gaps of the cms bench
# =============================================================================

namespace eval cms {
    # capacitors and bus that each switch touches (M7 and M8 reach C5 through OUT)
    variable touches {
        s0 {bus}
        s1 {bus c1}
        s2 {bus c2}
        s3 {bus c3}
        s4 {bus c4}
        s5 {bus c5}
        s6 {c1 c5}
        s7 {c5}
        s8 {bus c5}
    }
    variable order 8

    # The staircase, and a flat dark case with every sample at the reset base
    variable cases {
        stair {level 0.66 swing 1}
        dark  {level 0.4  swing 0}
    }
}

# The cms deck of each case, composed in a folder of its own
proc cms::compose_cases {source folder} {
    variable cases
    set decks {}
    foreach {name settings} $cases {
        set cards {}
        dict for {param value} $settings {
            lappend cards ".param $param = $value"
        }
        dict set decks $name [bench::compose $source [file join $folder $name] $cards]
    }
    return $decks
}

# -----------------------------------------------------------------------------
# One line of one path
# -----------------------------------------------------------------------------

# Sampling instants are the falls of a holder gate while the track gate is
# still high, taken at the cms_net pins.
proc cms::instants {table path half} {
    set found {}
    foreach k {1 2 3 4 5} {
        foreach time [measure::edges $table v($path.s$k) $half fall] {
            if {[measure::at $table v($path.s0) $time] > $half} {
                lappend found $time
            }
        }
    }
    return [lsort -real $found]
}

# Levels that the deck applies in the slots, reset slots first
proc cms::deck_levels {params} {
    variable order
    set levels {}
    foreach phase {r s} {
        for {set k 0} {$k < $order} {incr k} {
            lappend levels [measure::param $params stair_$phase$k]
        }
    }
    return $levels
}

# The plan's hold instants of the order-8 gain-64 line, from the deck's
# schedule. zero is the edge after the one that takes start.
proc cms::planned {params} {
    variable order
    set cycle [measure::param $params cycle]
    set first [expr {[measure::param $params zero] - $cycle}]
    return [measure::hold_instants $first $cycle 64 $order]
}

# The input must read the deck's level just ahead of every planned hold,
# because the opening switch kicks the input pin through the source
# resistance.
proc cms::applied {table input instants levels} {
    if {[llength $instants] != [llength $levels]} {
        error "[llength $instants] planned holds against [llength $levels] deck levels"
    }
    foreach time $instants level $levels {
        set read [measure::at $table $input [expr {$time - 10e-9}]]
        if {abs($read - $level) > 0.5e-3} {
            error "$input reads [format %.4f $read] V before the hold planned at\
                [format %.3f [expr {$time * 1e6}]] us, but the deck applies [format %.4f $level] V"
        }
    }
}

# Expected result from the deck's levels; the network's own holds are only
# counted, because their instants say nothing of the slot they took.
proc cms::line {table path output buffer halfh halfl levels} {
    variable order
    set times [instants $table $path $halfh]
    if {[llength $times] != 2 * $order} {
        error "$path has [llength $times] sampling instants, not [expr {2 * $order}]"
    }
    if {[llength $levels] != 2 * $order} {
        error "[llength $levels] deck levels, not [expr {2 * $order}]"
    }
    set expected [measure::cms_expected [lrange $levels 0 $order-1] [lrange $levels $order end]]

    # result at the end of the ADC sampling window, subtraction switch closed
    set subtract [measure::edges $table v($path.s6) $halfh rise [lindex $times end]]
    set ends [measure::edges $table v(sample) $halfl fall [lindex $times end]]
    if {[llength $subtract] != 1 || [llength $ends] != 1} {
        error "$path: no single subtraction and ADC window after the last sample"
    }
    # read ahead of the strobe: the ADC switch opening kicks OUT, and through
    # the shield the output node, within the last time step
    set read [expr {[lindex $ends 0] - 10e-9}]
    if {$read < [lindex $subtract 0]} {
        error "$path: the ADC window closes before the subtraction"
    }
    set vcm [measure::at $table v(vcm) $read]
    return [dict create \
        expected $expected \
        result [expr {[measure::at $table $output $read] - $vcm}] \
        output [measure::at $table $output $read] \
        buffer [measure::at $table $buffer $read]]
}

# Tables and line results of the composed cases, each checked against the
# levels its deck applies
proc cms::analyse_cases {decks folder halfh halfl} {
    variable cases
    set results {}
    foreach name [dict keys $cases] {
        set params [measure::read_deck [dict get $decks $name]]
        set levels [deck_levels $params]
        set table [measure::read_table [file join $folder $name cms_wave.txt]]
        applied $table v(in) [planned $params] $levels
        dict set results $name [list $table [line $table xpath v(x) v(out) $halfh $halfl $levels]]
    }
    return $results
}

# -----------------------------------------------------------------------------
# Break-before-make
# -----------------------------------------------------------------------------

# Smallest time from one switch opening to another closing where both touch
# the same capacitor or the bus, at half the gate swing. Opening edges up to
# 10 ns after the closing edge count as overlaps (negative gaps). The dummy
# on OUT is left out, because it closes as the output reset opens.
proc cms::gap {table path half} {
    variable touches
    set smallest Inf
    foreach {closing nodes} $touches {
        foreach rise [measure::edges $table v($path.$closing) $half rise] {
            foreach {opening others} $touches {
                if {$opening eq $closing} {
                    continue
                }
                set shared 0
                foreach node $nodes {
                    if {$node in $others} {
                        set shared 1
                    }
                }
                if {!$shared} {
                    continue
                }
                set falls [measure::edges $table v($path.$opening) $half fall \
                               [expr {$rise - 200e-9}] [expr {$rise + 10e-9}]]
                foreach fall $falls {
                    set smallest [expr {min($smallest, $rise - $fall)}]
                }
            }
        }
    }
    if {$smallest == Inf} {
        error "$path: no switch hand-over found"
    }
    return $smallest
}
