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

# The input is read 10 ns ahead of each instant, because the opening switch
# kicks the input pin through the source resistance.
proc cms::levels {table input times} {
    set levels {}
    foreach time $times {
        set level [measure::at $table $input [expr {$time - 10e-9}]]
        set before [measure::at $table $input [expr {$time - 110e-9}]]
        if {abs($level - $before) > 0.2e-3} {
            error "$input still moves before the sample at [format %.3f [expr {$time * 1e6}]] us"
        }
        lappend levels $level
    }
    return $levels
}

proc cms::line {table path input output buffer halfh halfl} {
    variable order
    set times [instants $table $path $halfh]
    if {[llength $times] != 2 * $order} {
        error "$path has [llength $times] sampling instants, not [expr {2 * $order}]"
    }
    set levels [levels $table $input $times]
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
