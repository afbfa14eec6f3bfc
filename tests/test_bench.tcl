# =============================================================================
# test_bench.tcl: ngspice runs and logs, deck expansion of the command benches
# =============================================================================

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl bench.tcl]

testConstraint ngspice [expr {[auto_execok ngspice] ne ""}]

test log-clean {a clean ngspice log has no error} -body {
    bench::ngspice_error "No. of Data Rows : 13393\npower_mw = 0.346\nNote: Simulation executed from .control section"
} -result {}

test log-error {an error line is found, whatever its case} -body {
    bench::ngspice_error "Circuit: line\nERROR: no such vector busy\nNo. of Data Rows : 2"
} -result {ERROR: no such vector busy}

test log-timestep {a time step too small is an error} -body {
    bench::ngspice_error "doAnalyses: TRAN:  Timestep too small; time = 1.2e-06"
} -result {doAnalyses: TRAN:  Timestep too small; time = 1.2e-06}

test log-word {a word that only starts with error is no error} -body {
    bench::ngspice_error "errorless_gain = 3"
} -result {}

test expand-include {a project include is read in and $ROOT replaced} -body {
    set folder [makeDirectory expand]
    set channel [open [file join $folder inner.sp] w]
    puts $channel "r1 a b 1k\n.model m d is=1e-15 path=\$ROOT/build"
    close $channel
    set channel [open [file join $folder outer.sp] w]
    puts $channel "title\n.include inner.sp\n.include /opt/kit/models.lib"
    close $channel
    set text [bench::expand [file join $folder outer.sp]]
    list [string match "*r1 a b 1k*" $text] [string match "*path=$bench::root/build*" $text] \
        [string match "*.include /opt/kit/models.lib*" $text] [string match "*.include inner.sp*" $text]
} -result {1 1 1 0}

test expand-missing {a missing include fails} -body {
    set folder [makeDirectory expand_missing]
    set channel [open [file join $folder outer.sp] w]
    puts $channel "title\n.include nothere.sp"
    close $channel
    bench::expand [file join $folder outer.sp]
} -returnCodes error -match glob -result {couldn't open*}

# -----------------------------------------------------------------------------
# One deck, output and messages apart
# -----------------------------------------------------------------------------

set cases [file join $here cases]

proc deck_copy {folder name} {
    set target [makeDirectory $folder]
    file copy -force [file join $::cases $name] $target
    return [file join $target $name]
}

# Merged into one pipe, the notes of 200 op runs break about 3 of the lines.
test run-deck-whole {every printed line comes back whole between the notes} -constraints ngspice -body {
    set output [bench::run_deck [deck_copy run_notes run_deck_notes.sp]]
    llength [regexp -all -line -inline {^printed_level_of_the_node_a_in_millivolts = 1000$} $output]
} -result 200

test run-deck-log {the log keeps the output and then the notes} -constraints ngspice -body {
    set deck [deck_copy run_log run_deck_notes.sp]
    bench::run_deck $deck
    set channel [open [file join [file dirname $deck] run_deck_notes.log] r]
    set log [read $channel]
    close $channel
    list [llength [regexp -all -line -inline {^Note: v1: dc value used} $log]] \
        [expr {[string last printed_level $log] < [string first "Note: v1" $log]}]
} -result {200 1}

test run-deck-folder {the run stays in the deck's folder and returns to the caller's} -constraints ngspice -body {
    set deck [deck_copy run_folder run_deck_notes.sp]
    set here [pwd]
    bench::run_deck $deck
    list [file exists [file join [file dirname $deck] run_deck_notes.log]] [expr {[pwd] eq $here}]
} -result {1 1}

test run-deck-error {an error among the messages fails the run} -constraints ngspice -body {
    bench::run_deck [deck_copy run_error run_deck_error.sp]
} -returnCodes error -match glob -result {ngspice failed in run_deck_error: Error: RHS*see run_deck_error.log}

test run-deck-missing {a deck that is not there fails} -constraints ngspice -body {
    bench::run_deck [file join [makeDirectory run_missing] no_such_deck.sp]
} -returnCodes error -result {ngspice failed in no_such_deck: exit status non-zero; see no_such_deck.log}

set two_cells ".subckt col_amp VDD VSS IN OUT\nX0 VSS VBN fl VSS sg13_lv_nmos w=4.8u l=1u\n.ends col_amp\n.subckt pixel_sf FD COL SEL VDDH VSS\nXM2 src SEL COL VDDH sg13_hv_pmos w=1u l=0.45u\n.ends pixel_sf"

test subckt-first {a subcircuit ends at its own .ends, not a later one} -body {
    set text [bench::subckt $two_cells col_amp]
    list [llength [split $text "\n"]] [regexp -nocase -line {^\s*xm2\s} $text]
} -result {3 0}

test subckt-second {the later subcircuit is found whole} -body {
    regexp -nocase -line {^\s*xm2\s} [bench::subckt $two_cells pixel_sf]
} -result 1

test subckt-missing {a subcircuit that is not there fails} -body {
    bench::subckt $two_cells out_buffer
} -returnCodes error -match glob -result {*no subcircuit out_buffer*}

test subckt-unended {a subcircuit without .ends fails} -body {
    bench::subckt ".subckt col_amp A B\nX0 A B cap" col_amp
} -returnCodes error -match glob -result {*no .ends*}

cleanupTests
