# =============================================================================
# results.tcl: README and datasheet results from the sign-off tables
# =============================================================================

# Usage: tclsh tcl/results.tcl RUN_NAME [BUILD_FOLDER]
# RUN_NAME says which run made the tables; BUILD_FOLDER defaults to build/signoff.

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

# Benches that simulate col_amp, which both configurations take from its
# extracted layout; every other block is simulated from its schematic
set extracted_benches {gain settle stability line dark linearity noise clamp}

# Benches whose figures come from no netlist
set other_sources {
    model "model against col_amp extracted, other blocks schematic"
    seq   "RTL and the network model in Icarus"
    flow  "RTL through the OpenROAD flow"
}

namespace eval results {}

# [[spec]] rows of a configuration and the files it includes: about -> figure
proc results::rows {path} {
    set found {}
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[regexp -line {^include\s*=\s*"([^"]+)"} $text -> included]} {
        set found [rows $included]
    }
    # tables open at the start of a line; a quoted [[spec]] in a text is none
    set tables [regexp -all -inline -indices -line {^\[\[\w+\]\]} $text]
    foreach block $tables {
        if {[string range $text {*}$block] ne "\[\[spec\]\]"} {
            continue
        }
        set start [lindex $block 1]
        set next [lindex [lmap table $tables {expr {[lindex $table 0] > $start ? [lindex $table 0] : [continue]}}] 0]
        set body [string range $text $start [expr {$next eq "" ? "end" : $next - 1}]]
        if {![regexp -line {^about\s*=\s*"([^"]+)"} $body -> about]
                || ![regexp -line {^figure\s*=\s*"([^"]+)"} $body -> figure]} {
            error "$path: a \[\[spec\]\] row without about or figure"
        }
        dict set found $about $figure
    }
    return $found
}

# Table of one configuration with a column that names the netlist of each row
proc results::table {config path all_extracted} {
    global extracted_benches other_sources
    if {![file readable $path]} {
        error "no table at $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    if {![string match "| Row |*" [lindex $lines 0]]} {
        error "$path is not a sign-off table"
    }
    set rows [rows $config]
    set out [list "[lindex $lines 0] Netlist |" "[lindex $lines 1]---|"]
    foreach line [lrange $lines 2 end] {
        set about [string trim [lindex [split $line |] 1]]
        if {![dict exists $rows $about]} {
            error "$path: row '$about' is in no \[\[spec\]\] of $config"
        }
        set bench [lindex [split [dict get $rows $about] .] 0]
        if {[string trim [lindex [split $line |] 3]] eq ""} {
            set netlist "not run"
        } elseif {[dict exists $other_sources $bench]} {
            set netlist [dict get $other_sources $bench]
        } elseif {$all_extracted} {
            set netlist "col_amp extracted"
        } elseif {$bench in $extracted_benches} {
            set netlist "col_amp extracted, other blocks schematic"
        } else {
            set netlist "schematic"
        }
        lappend out "$line $netlist |"
    }
    return [join $out "\n"]
}

# Margin of the worst figure to its limit, in per cent of the limit: positive
# while the row holds. A row limited on both sides takes the nearer bound. A
# bound of 0 or a row with no figure has none.
proc results::margin {limit worst} {
    set bounds {}
    foreach part [split $limit ,] {
        if {![regexp {^\s*at (most|least) (\S+)\s*$} $part -> side bound] || ![string is double -strict $bound]} {
            error "limit '$limit' is not made of 'at most N' and 'at least N'"
        }
        lappend bounds $side $bound
    }
    if {$worst eq ""} {
        return ""
    }
    if {![string is double -strict $worst]} {
        error "worst figure '$worst' is not a number"
    }
    set margins {}
    foreach {side bound} $bounds {
        if {$bound == 0} {
            return ""
        }
        lappend margins [expr {100.0 * ($side eq "most" ? $bound - $worst : $worst - $bound) / abs($bound)}]
    }
    return [format %.1f [tcl::mathfunc::min {*}$margins]]
}

# The same table as an RST list-table for the datasheet, without the least
# and greatest columns, with the margin to each limit after the worst figure
proc results::rst {table} {
    set lines [split [string trim $table] "\n"]
    if {[llength $lines] < 3 || ![string match "| Row |*" [lindex $lines 0]]} {
        error "no results table to convert"
    }
    set keep {1 2 3 4 5 8 9}
    set out {".. list-table::" "   :header-rows: 1" ""}
    foreach line [concat [lrange $lines 0 0] [lrange $lines 2 end]] {
        set cells [lmap cell [lrange [split $line |] 1 end-1] {string trim $cell}]
        if {[llength $cells] != 9} {
            error "results line has [llength $cells] cells, not 9: $line"
        }
        if {[lindex $cells 0] eq "Row"} {
            set margin "Margin (%)"
        } else {
            set margin [margin [lindex $cells 1] [lindex $cells 2]]
        }
        set first 1
        foreach index $keep {
            set cell [lindex $cells [expr {$index - 1}]]
            lappend out [expr {$first ? "   * - $cell" : "     - $cell"}]
            set first 0
            if {$index == 3} {
                lappend out "     - $margin"
            }
        }
    }
    return [join $out "\n"]
}

# Text between two marker lines replaced, markers kept
proc results::splice {text begin end block} {
    set first [string first $begin $text]
    set last [string first $end $text]
    if {$first < 0 || $last < $first} {
        error "no markers '$begin' and '$end'"
    }
    return [string replace $text $first [expr {$last + [string length $end] - 1}] "$begin\n$block\n$end"]
}

# The commands below run only when the file is the script, not when a test
# sources it
if {[file normalize [info script]] ne [file normalize $::argv0]} {
    return
}

if {[llength $argv] < 1} {
    puts stderr "results: name the run that made the tables"
    exit 2
}
set run [lindex $argv 0]
set folder [expr {[llength $argv] > 1 ? [lindex $argv 1] : "build/signoff"}]

if {[catch {
    set chain [results::table signoff/divshare.toml [file join $folder divshare spec table.md] 0]
    set drawn [results::table signoff/col_amp.toml [file join $folder col_amp spec table.md] 1]
} message]} {
    puts stderr "results: $message"
    exit 1
}

proc update {path begin end block} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[catch {results::splice $text $begin $end $block} text]} {
        puts stderr "results: $path: $text"
        exit 1
    }
    set channel [open $path.partial w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $path.partial $path
}

update README.md "<!-- results: generated by tcl/results.tcl; do not edit by hand -->" "<!-- end of results -->" \
    "Run: $run.\n\nThe whole chain, signoff/divshare.toml:\n\n$chain\n\nThe drawn column amplifier alone, signoff/col_amp.toml:\n\n$drawn"
update doc/datasheet.rst ".. results: generated by tcl/results.tcl; do not edit by hand" ".. end of results" \
    "\nRun: $run.\n\n[results::rst $chain]\n\nThe drawn column amplifier alone, signoff/col_amp.toml:\n\n[results::rst $drawn]\n"
puts "README.md and doc/datasheet.rst results from [file join $folder divshare spec table.md] and [file join $folder col_amp spec table.md]"
