# =============================================================================
# test_results.tcl: README results table and its netlist column
# =============================================================================

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
cd [file join $here ..]
source [file join $here .. tcl results.tcl]
set cases tests/cases

test results-rows {rows of a configuration and of the file it includes} -body {
    results::rows $cases/results_config.toml
} -result {{column gain at 64} gain.error64_pct {staircase error} cms.error_mv}

test results-netlist {a gain row reads the extracted col_amp, a cms row the schematic} -body {
    set lines [split [results::table $cases/results_config.toml $cases/results_table.md 0] "\n"]
    list [string match {*| col_amp extracted, other blocks schematic |} [lindex $lines 2]] \
        [string match {*| 0.9 | mV |*| schematic |} [lindex $lines 3]]
} -result {1 1}

test results-not-run {a row with no figure reads not run} -body {
    set path [makeFile "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n| staircase error | at most 2 |  | mV |  |  |  | not measured |" empty_row.md]
    string match {*| not run |} [lindex [split [results::table $cases/results_config.toml $path 0] "\n"] 2]
} -result 1

test results-drawn {the drawn configuration labels every row extracted} -body {
    set lines [split [results::table $cases/results_config.toml $cases/results_table.md 1] "\n"]
    string match {*| col_amp extracted |} [lindex $lines 3]
} -result 1

test results-unknown {a row that no configuration has fails} -body {
    results::table $cases/results_config.toml $cases/results_unknown_row.md 0
} -returnCodes error -match glob -result {*row 'a row no configuration has' is in no*}

test results-missing {a missing table fails} -body {
    results::table $cases/results_config.toml $cases/no_table.md 0
} -returnCodes error -match glob -result {no table at *}

test results-garbled {a file that is no sign-off table fails} -body {
    results::table $cases/results_config.toml $cases/results_config.toml 0
} -returnCodes error -match glob -result {*is not a sign-off table}

cleanupTests
