# =============================================================================
# run.tcl: unit tests, sign-off of every configuration, one summary line
# =============================================================================

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

set started [clock seconds]
set passed 0
set failed 0
set misses {}

# Misses that stay listed: test name and the reason it still fails
set listed_misses [dict create]
if {[file exists tests/misses]} {
    set channel [open tests/misses r]
    foreach line [split [read $channel] "\n"] {
        if {[regexp {^\s*(\S+)\s+(.+)$} $line -> name reason] && ![string match #* $name]} {
            dict set listed_misses $name $reason
        }
    }
    close $channel
}

# -----------------------------------------------------------------------------
# Unit tests, one tclsh each
# -----------------------------------------------------------------------------

set files [lsort [glob -nocomplain tests/test_*.tcl]]
if {[llength $files] == 0} {
    puts "no unit test file tests/test_*.tcl, counted as one failure"
    incr failed
}
foreach file $files {
    puts "=== $file"
    if {[catch {exec tclsh $file 2>@1} output options]} {
        set output [dict get $options -errorinfo]
    }
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total good skipped bad]} {
        puts "$file: no tcltest summary, counted as one failure"
        incr failed
        continue
    }
    if {$total == 0} {
        puts "$file: no test ran, counted as one failure"
        incr failed
        continue
    }
    if {$skipped > 0} {
        puts "$file: $skipped skipped, counted as failures"
        incr bad $skipped
    }
    foreach {whole name} [regexp -all -inline {==== (\S+) [^\n]* FAILED} $output] {
        if {[dict exists $listed_misses $name]} {
            lappend misses "$name: [dict get $listed_misses $name]"
            incr bad -1
        }
    }
    incr passed $good
    incr failed $bad
}

# -----------------------------------------------------------------------------
# Sign-off, every configuration whole
# -----------------------------------------------------------------------------

set configs [lsearch -all -inline -not -glob [lsort [glob -nocomplain signoff/*.toml]] *.limits.toml]
if {[llength $configs] == 0} {
    puts "no configuration signoff/*.toml, counted as one failure"
    incr failed
}
foreach config $configs {
    puts "=== signoff run $config"
    # The line, cms and noise benches run two ngspice each, so half the cores
    # as jobs keep every run near its time on an idle machine.
    set jobs [expr {max(1, [exec nproc] / 2)}]
    set channel [open "|signoff run -j $jobs $config 2>@1" r]
    set last ""
    while {[gets $channel line] >= 0} {
        puts $line
        if {[string trim $line] ne ""} {
            set last [string trim $line]
        }
    }
    set status [catch {close $channel}]
    if {!$status && [regexp {^SIGNOFF (PASS|OPEN)} $last]} {
        incr passed
    } else {
        puts "$config: last line '$last', exit status [expr {$status ? "non-zero" : 0}]"
        incr failed
    }
}

# -----------------------------------------------------------------------------
# Open items and summary
# -----------------------------------------------------------------------------

puts "=== signoff/pending"
if {[file exists signoff/pending]} {
    set channel [open signoff/pending r]
    puts -nonewline [read $channel]
    close $channel
} else {
    puts "signoff/pending is missing"
    incr failed
}
if {[llength $misses]} {
    puts "=== listed misses"
    puts [join $misses "\n"]
}
set cores [string trim [exec nproc]]
puts "wall time: [expr {[clock seconds] - $started}] s on $cores cores"
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
