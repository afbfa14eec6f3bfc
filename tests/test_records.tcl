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
    list [dict get $parameters pixel_gain] [dict get $parameters amp_ratio64]
} -result {0.7 64}

test parameters-garbled {a line that is no name and number fails} -body {
    records::read_parameters [file join $cases model_parameters_garbled.txt]
} -returnCodes error -match glob -result {*line 3 is not a name and a number*}

test parameters-missing-file {a missing file fails} -body {
    records::read_parameters [file join $cases no_such_parameters.txt]
} -returnCodes error -match glob -result {no model parameters*}

test steps-known {gain 64: 0.26 V of output over 64 / (1 + 65 / 1e4) and 0.7} -body {
    set parameters [records::read_parameters [file join $cases model_parameters.txt]]
    set steps [records::steps $parameters 64]
    set closed [expr {64.0 / (1.0 + 65.0 / 1e4)}]
    list [llength $steps] [lindex $steps 0] [near [lindex $steps end] [expr {0.26 / ($closed * 0.7)}] 1e-12]
} -result {13 0.0 1}

test steps-gain16 {gain 16 steps are about four times those at 64} -body {
    set parameters [records::read_parameters [file join $cases model_parameters.txt]]
    set ratio [expr {[lindex [records::steps $parameters 16] end] / [lindex [records::steps $parameters 64] end]}]
    expr {$ratio > 3.9 && $ratio < 4.1}
} -result 1

test steps-above-top {a released level above the full scale fails} -body {
    set parameters [records::read_parameters [file join $cases model_parameters.txt]]
    dict set parameters amp_az_level 0.7
    records::steps $parameters 64
} -returnCodes error -match glob -result {*above the top*}

cleanupTests
