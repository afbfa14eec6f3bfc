# =============================================================================
# seq.tcl: sequencer bench and reset test in Icarus
# =============================================================================

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl measure.tcl]
source [file join $root tcl cms.tcl]
source [file join $root tcl seq.tcl]

if {![info exists env(SIGNOFF_DIR)]} {
    measure::fail "seq bench: SIGNOFF_DIR is not set"
}
set folder [file normalize $env(SIGNOFF_DIR)]
file mkdir $folder

# Compile one top with -Wall and run it in the run folder. Returns what vvp
# printed; a compile error or a failed run stops the bench.
proc simulate {top sources args} {
    global root folder
    set image [file join $folder $top.vvp]
    set files [lmap source $sources {file join $root $source}]
    if {[catch {exec iverilog -g2012 -Wall -s $top -o $image {*}$files 2>@1} output]} {
        measure::fail "seq bench: $top does not compile:\n$output"
    }
    if {$output ne ""} {
        puts "iverilog, $top:\n$output"
    }
    if {[catch {exec sh -c {cd "$1" && shift && exec vvp -n "$@"} sh $folder $image {*}$args 2>@1} output]} {
        measure::fail "seq bench: $top failed in vvp:\n$output"
    }
    if {[regexp -line {^(FATAL|ERROR|VVP error).*$} $output line]} {
        measure::fail "seq bench: $top: $line"
    }
    return $output
}

# -----------------------------------------------------------------------------
# Six lines around the network model
# -----------------------------------------------------------------------------

set log [file join $folder seq.log]
file delete $log
simulate seq_tb {rtl/cms_sequencer.sv rtl/model/cms_net_model.sv benches/seq_tb.sv} +log=$log
if {[catch {seq::judge $log} failures]} {
    measure::fail "seq bench: $failures"
}

# -----------------------------------------------------------------------------
# Reset test
# -----------------------------------------------------------------------------

set output [simulate seq_reset_tb {rtl/cms_sequencer.sv rtl/cms_sequencer_cosim.sv benches/seq_reset_tb.sv}]
set counts [regexp -all -line -inline {^reset_unknowns = (\d+)$} $output]
if {[llength $counts] != 2} {
    measure::fail "seq bench: the reset test printed no single reset_unknowns line:\n$output"
}
foreach line [split $output "\n"] {
    if {[string match "unknown: *" $line]} {
        puts $line
    }
}

foreach failure $failures {
    puts "failed: $failure"
}
measure::figure failures [llength $failures]
measure::figure reset_unknowns [lindex $counts 1]
