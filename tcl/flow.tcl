# =============================================================================
# flow.tcl: route and timing figures of the OpenROAD flow
# =============================================================================

package require json

namespace eval flow {
    namespace export metric count session slacks worst
}

# -----------------------------------------------------------------------------
# Flow metrics
# -----------------------------------------------------------------------------

# One value of a metrics file that the flow writes beside each step's log
proc flow::metric {path key} {
    if {![file readable $path]} {
        error "no metrics file at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[catch {json::json2dict $text} metrics] || [catch {dict size $metrics}]} {
        error "$path is not a JSON object"
    }
    if {![dict exists $metrics $key]} {
        error "$path has no $key"
    }
    return [dict get $metrics $key]
}

proc flow::count {path key} {
    set value [metric $path $key]
    if {![string is entier -strict $value] || $value < 0} {
        error "$path: $key is '$value', not a count"
    }
    return $value
}

# -----------------------------------------------------------------------------
# Timing of one corner
# -----------------------------------------------------------------------------

# OpenSTA mixes corners in one session, so each corner is timed in its own,
# with only its Liberty read
proc flow::session {liberty odb sdc spef} {
    foreach path [list $liberty $odb $sdc $spef] {
        if {![file readable $path] || [file size $path] == 0} {
            error "no timing input at $path"
        }
    }
    return [join [list \
        [list read_liberty $liberty] \
        [list read_db $odb] \
        [list read_sdc $sdc] \
        {set_propagated_clock [all_clocks]} \
        [list read_spef $spef] \
        {set_timing_derate -early 0.95} \
        {set_timing_derate -late 1.05} \
        {report_worst_slack -max -digits 4} \
        {report_worst_slack -min -digits 4}] "\n"]
}

# Worst setup and hold slack from a session's report_worst_slack lines
proc flow::slacks {text} {
    set found [dict create]
    foreach line [split $text "\n"] {
        if {![regexp {^\s*worst slack (max|min)\s+(\S+)\s*$} $line -> check value]} {
            continue
        }
        set name [dict get {max setup min hold} $check]
        if {[dict exists $found $name]} {
            error "the timing report gives the $name slack twice"
        }
        if {![string is double -strict $value] || [string match -nocase *n* $value]} {
            error "the timing report's $name slack '$value' is not a number"
        }
        dict set found $name $value
    }
    foreach name {setup hold} {
        if {![dict exists $found $name]} {
            error "the timing report has no $name slack"
        }
    }
    return [dict create setup [dict get $found setup] hold [dict get $found hold]]
}

# -----------------------------------------------------------------------------
# Worst over the corners
# -----------------------------------------------------------------------------

# From a dict of corner to its slacks, each check's least slack and its corner
proc flow::worst {corners} {
    if {[dict size $corners] == 0} {
        error "no corner was timed"
    }
    set result [dict create]
    foreach name {setup hold} {
        set least Inf
        set where ""
        dict for {corner slacks} $corners {
            if {![dict exists $slacks $name]} {
                error "corner $corner has no $name slack"
            }
            set value [dict get $slacks $name]
            if {$value < $least} {
                set least $value
                set where $corner
            }
        }
        dict set result $name [list $least $where]
    }
    return $result
}
