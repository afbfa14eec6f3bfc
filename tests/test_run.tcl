# =============================================================================
# test_run.tcl: the test runner fails on what it cannot find
# =============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]

# The runner in a scratch project holding only the given files, each a path
# and its text. No configuration is ever given, so no sign-off runs.
proc runner {name files} {
    set project [makeDirectory $name]
    file delete -force $project
    file mkdir [file join $project tests] [file join $project signoff]
    file copy [file join $::root tests run.tcl] [file join $project tests run.tcl]
    foreach {path text} $files {
        set channel [open [file join $project $path] w]
        puts $channel $text
        close $channel
    }
    set status [catch {exec tclsh [file join $project tests run.tcl] 2>@1} output]
    list $status $output
}

set passing {package require tcltest
namespace import ::tcltest::*
test one {one} -body {expr {1 + 1}} -result 2
cleanupTests}

set empty {package require tcltest
namespace import ::tcltest::*
cleanupTests}

test run-no-tests {no unit test file is a failure, said so} -body {
    lassign [runner bare {signoff/pending {}}] status output
    list $status [regexp {no unit test file tests/test_\*\.tcl, counted as one failure} $output] \
        [regexp {0 passed, 2 failed} $output]
} -result {1 1 1}

test run-no-config {no configuration is a failure, said so} -body {
    lassign [runner tests_only [list tests/test_one.tcl $::passing signoff/pending {} \
        signoff/divshare.limits.toml {kit = "ihp-sg13g2"}]] status output
    list $status [regexp {no configuration signoff/\*\.toml, counted as one failure} $output] \
        [regexp {1 passed, 1 failed} $output]
} -result {1 1 1}

test run-no-test-ran {a test file in which no test ran is a failure} -body {
    lassign [runner empty_file [list tests/test_empty.tcl $::empty signoff/pending {}]] status output
    list $status [regexp {test_empty.tcl: no test ran, counted as one failure} $output]
} -result {1 1}

test run-no-pending {a missing pending list is a failure} -body {
    lassign [runner no_pending [list tests/test_one.tcl $::passing]] status output
    list $status [regexp {signoff/pending is missing} $output] [regexp {1 passed, 2 failed} $output]
} -result {1 1 1}

cleanupTests
