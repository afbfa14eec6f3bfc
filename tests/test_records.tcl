# =============================================================================
# test_records.tcl: parameter file and sweep steps of the model records
# =============================================================================

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl model_records.tcl]
set cases [file join $here cases]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

test parameters-known {a bench's parameter file is read} -body {
    set parameters [records::read_parameters [file join $cases model_parameters.txt]]
    list [dict get $parameters pixel_gain] [dict get $parameters amp_ratio64] [dict get $parameters column_settling]
} -result {0.7 64 1.3e-3}

test parameters-static-column {a file without the column's settling fails} -body {
    records::read_parameters [file join $cases model_parameters_static.txt]
} -returnCodes error -match glob -result {*has no column_settling}

test parameters-garbled {a line that is no name and number fails} -body {
    records::read_parameters [file join $cases model_parameters_garbled.txt]
} -returnCodes error -match glob -result {*line 5 is not a name and a number*}

test parameters-missing-file {a missing file fails} -body {
    records::read_parameters [file join $cases no_such_parameters.txt]
} -returnCodes error -match glob -result {no model parameters*}

test steps-known {gain 64: from 0.40 V and 1.3 mV of column settling, 64 / (1 + 65 / 1e4) times, to 0.66 V, over the same gain and 0.7} -body {
    set parameters [records::read_parameters [file join $cases model_parameters.txt]]
    set steps [records::steps $parameters 64]
    set closed [expr {64.0 / (1.0 + 65.0 / 1e4)}]
    set start [expr {0.40 + $closed * 1.3e-3}]
    list [llength $steps] [lindex $steps 0] [near [lindex $steps end] [expr {(0.66 - $start) / ($closed * 0.7)}] 1e-12]
} -result {13 0.0 1}

test steps-settling-sign {a column settling upwards starts the sweep lower and makes the steps larger} -body {
    set parameters [records::read_parameters [file join $cases model_parameters.txt]]
    set down [lindex [records::steps $parameters 64] end]
    dict set parameters column_settling -1.3e-3
    expr {[lindex [records::steps $parameters 64] end] > $down}
} -result 1

test steps-gain16 {gain 16: the same sweep over 16 / (1 + 17 / 1e4)} -body {
    set parameters [records::read_parameters [file join $cases model_parameters.txt]]
    set closed [expr {16.0 / (1.0 + 17.0 / 1e4)}]
    set start [expr {0.40 + $closed * 1.3e-3}]
    near [lindex [records::steps $parameters 16] end] [expr {(0.66 - $start) / ($closed * 0.7)}] 1e-12
} -result 1

test steps-above-top {a released level above the full scale fails} -body {
    set parameters [records::read_parameters [file join $cases model_parameters.txt]]
    dict set parameters amp_az_level 0.7
    records::steps $parameters 64
} -returnCodes error -match glob -result {*above the top*}

cleanupTests
