# =============================================================================
# test_main.tcl: the main command refuses a wrong kit or corner cleanly
# =============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]

proc main {args} {
    set status [catch {exec tclsh [file join $::root tcl main.tcl] {*}$args} output]
    list $status $output
}

test main-kit {a kit that is not on this machine is refused} -body {
    main --corner tt --kit nokit
} -match glob -result {1 {*unknown kit 'nokit'*}}

test main-kit-nothing-written {a refused kit leaves no output} -body {
    main --corner nokit_corner --kit nokit
    file exists [file join $::root build main nokit_corner]
} -result 0

test main-corner {an unknown corner is refused and lists the corners} -body {
    main --corner typical
} -match glob -result {1 {*unknown corner 'typical': one of tt, ss_hot, ss_cold, ff_hot, ff_cold*}}

test main-corner-nothing-written {a refused corner leaves no output} -body {
    main --corner typical
    list [file exists [file join $::root build main typical]] \
        [file exists [file join $::root build main typical.partial]]
} -result {0 0}

test main-option {an unknown option is refused} -body {
    main --gain 64
} -match glob -result {1 {*unknown option '--gain'*}}

cleanupTests
