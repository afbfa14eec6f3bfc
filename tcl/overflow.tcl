# =============================================================================
# overflow.tcl: overflow-case figures from the line bench waveforms
# =============================================================================

namespace eval overflow {}

# Held levels, CMS result and expected result of one line. The instants and
# levels come from line.tcl, which is sourced first.
proc overflow::one {table label kind order start strobe level} {
    set holds [line::holds $table $level $start $strobe]
    if {[llength $holds] != 2 * $order} {
        error "$label: [llength $holds] sampling instants, not [expr {2 * $order}]"
    }
    set reset [line::levels $table [lrange $holds 0 $order-1]]
    set signal [line::levels $table [lrange $holds $order end]]
    set read [expr {$strobe - $line::lead}]
    set result [expr {[measure::at $table v(xdut.x) $read] - [measure::at $table v(xdut.vcm) $read]}]
    set expected [measure::cms_expected $reset $signal]
    set highest -Inf
    foreach value $reset {
        set highest [expr {max($highest, $value)}]
    }
    return [dict create label $label kind $kind result $result expected $expected \
        error [expr {abs($result - $expected)}] reset $reset signal $signal highest_reset $highest]
}

# Every line of a part, in the order the deck runs them: label, kind (first,
# normal or overflow) and CMS order
proc overflow::analyse {table modes} {
    if {[llength $modes] == 0} {
        error "no lines named"
    }
    lassign [line::spans $table [lmap mode $modes {lindex $mode 0}]] level spans
    set results {}
    foreach mode $modes span $spans {
        lassign $mode label kind order
        lassign $span start strobe
        if {$kind ni {first normal overflow}} {
            error "$label: line kind '$kind' is not first, normal or overflow"
        }
        lappend results [one $table $label $kind $order $start $strobe $level]
    }
    return $results
}

# An overflowing pixel must read white: the figure is the signal mean above
# the reset mean at the network output, which is near 0 for a black reading
# and negative for a reading of the wrong sign.
proc overflow::report {results} {
    foreach result $results {
        set label [dict get $result label]
        switch -- [dict get $result kind] {
            overflow {
                set white [expr {-1e3 * [dict get $result result]}]
                measure::figure overflow_mv $white
                measure::figure overflow_${label}_mv $white
                measure::figure overflow_reset_${label}_v [dict get $result highest_reset]
            }
            default {
                measure::figure error_${label}_mv [expr {1e3 * [dict get $result error]}]
                measure::figure expected_${label}_mv [expr {1e3 * [dict get $result expected]}]
            }
        }
    }
}
