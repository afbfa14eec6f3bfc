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

test results-rst {the datasheet table keeps row, limit, worst, margin, unit, where, status and netlist} -body {
    set rst [results::rst [results::table $cases/results_config.toml $cases/results_table.md 0]]
    set lines [split $rst "\n"]
    list [lindex $lines 0] [lindex $lines 3] [lindex $lines 6] [llength [lsearch -all $lines {   \* - *}]] [lindex $lines end]
} -result {{.. list-table::} {   * - Row} {     - Margin (%)} 3 {     - schematic}}

test results-margin-most {a figure under its upper limit has a positive margin, over it a negative one} -body {
    list [results::margin "at most 400" 358.4] [results::margin "at most 2" 2.5]
} -result {10.4 -25.0}

test results-margin-least {a figure over its lower limit has a positive margin, under it a negative one} -body {
    list [results::margin "at least 60" 64.8] [results::margin "at least 100" 50]
} -result {8.0 -50.0}

test results-margin-both {a row limited on both sides takes the nearer bound, from either side} -body {
    list [results::margin "at least -2, at most 2" -1.68] [results::margin "at least -2, at most 2" 1.68] \
        [results::margin "at least -2, at most 2" 2.5]
} -result {16.0 16.0 -25.0}

test results-margin-none {a limit of 0 or a row not run has no margin} -body {
    list [results::margin "at most 0" 0] [results::margin "at most 2" ""]
} -result {{} {}}

test results-margin-garbled {a limit or figure that cannot be read fails} -body {
    list [catch {results::margin "within 2" 1}] [catch {results::margin "at most 2" abc}]
} -result {1 1}

test results-rst-short-line {a table line with a missing cell fails} -body {
    results::rst "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Netlist |\n|---|\n| a | b |"
} -returnCodes error -match glob -result {*2 cells, not 9*}

test results-splice {text between the markers is replaced and the markers kept} -body {
    results::splice "head\n<a>\nold\n<b>\ntail" <a> <b> new
} -result "head\n<a>\nnew\n<b>\ntail"

test results-splice-missing {text without the end marker fails} -body {
    results::splice "head\n<a>\nold" <a> <b> new
} -returnCodes error -match glob -result {no markers*}

test results-model-bench {a model row names the model and its transistor netlist} -body {
    set config [makeFile "\[\[spec\]\]\nname = \"m\"\nfigure = \"model.cms_error_mv\"\nabout = \"model row\"\n" model_config.toml]
    set table [makeFile "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n| model row | at most 2 | 1.2 | mV | tt | 1.2 | 1.2 | met |" model_table.md]
    string match {*| model against col_amp extracted, other blocks schematic |} [lindex [split [results::table $config $table 0] "\n"] 2]
} -result 1

cleanupTests
