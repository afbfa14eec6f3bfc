# =============================================================================
# bench.tcl: decks of the command benches, run side by side
# =============================================================================

namespace eval bench {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

proc bench::read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc bench::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# The first line of an ngspice log that makes its results worthless, or ""
proc bench::ngspice_error {log} {
    if {[regexp -line -nocase {^\s*(error\y.*|.*timestep too small.*|.*simulation\(s\) aborted.*|.*mismatched.*)$} $log match]} {
        return [string trim $match]
    }
    return ""
}

# A deck with every project include read in and $ROOT replaced, as signoff
# does for plain decks
proc bench::expand {path} {
    variable root
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set lines {}
    foreach line [split [string map [list {$ROOT} $root] $text] "\n"] {
        if {[regexp -nocase {^\.include\s+(\S+)} $line -> name] && [file pathtype $name] eq "relative"} {
            lappend lines [expand [file join [file dirname $path] $name]]
        } else {
            lappend lines $line
        }
    }
    return [join $lines "\n"]
}

# One deck in its folder: the bench's title, the corner's models and
# parameters, the cells, the kit's standard cells, extra cards, the body
proc bench::compose {source folder {extra {}}} {
    global env
    file mkdir $folder
    set body [split [expand $source] "\n"]
    set deck [file join $folder [file rootname [file tail $source]].sp]
    set channel [open $deck w]
    puts $channel [lindex $body 0]
    puts $channel ".include $env(SIGNOFF_HEADER)"
    puts $channel ".include $env(SIGNOFF_NETLIST)"
    puts $channel ".include $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    foreach card $extra {
        puts $channel $card
    }
    puts $channel [join [lrange $body 1 end] "\n"]
    puts $channel ".end"
    close $channel
    return $deck
}

# Run decks side by side, each in its own folder. Returns each run's log by
# name; a failed run stops the others and fails the bench.
proc bench::run {decks} {
    set running {}
    dict for {name deck} $decks {
        set pipe [open "|sh -c [list "cd [file dirname $deck] && exec ngspice -b [file tail $deck]"] 2>@1" r]
        dict set running $name $pipe
    }
    set logs {}
    dict for {name pipe} $running {
        set log [read $pipe]
        set status [catch {close $pipe}]
        set channel [open [file join [file dirname [dict get $decks $name]] $name.log] w]
        puts $channel $log
        close $channel
        set reason [expr {$status ? "exit status non-zero" : [ngspice_error $log]}]
        if {$reason ne ""} {
            dict for {other handle} $running {
                if {$other ne $name} {
                    catch {exec kill {*}[pid $handle]}
                }
            }
            error "ngspice failed in $name: $reason; see $name.log"
        }
        dict set logs $name $log
    }
    return $logs
}

# One deck in its own folder, its files written there. ngspice's messages go
# to their own file because, merged into one pipe with the buffered output,
# they can land inside a printed line. The log holds the output, then the
# messages; the output alone is returned.
proc bench::run_deck {deck} {
    set folder [file dirname [file normalize $deck]]
    set name [file rootname [file tail $deck]]
    set messages_file [file join $folder $name.err]
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b [file tail $deck] 2> $messages_file} output]
    cd $here
    set messages ""
    if {[file readable $messages_file]} {
        set channel [open $messages_file r]
        set messages [read $channel]
        close $channel
    }
    set channel [open [file join $folder $name.log] w]
    puts $channel $output
    puts -nonewline $channel $messages
    close $channel
    set reason [expr {$status ? "exit status non-zero" : [ngspice_error "$output\n$messages"]}]
    if {$reason ne ""} {
        error "ngspice failed in $name: $reason; see $name.log"
    }
    return $output
}

# Text of one subcircuit of a netlist, from its .subckt card to its .ends
proc bench::subckt {netlist name} {
    set lines [split $netlist "\n"]
    set first [lsearch -regexp -nocase $lines "^\\s*\\.subckt\\s+$name\\s"]
    if {$first < 0} {
        error "the netlist has no subcircuit $name"
    }
    set last [lsearch -start $first -regexp -nocase $lines {^\s*\.ends}]
    if {$last < 0} {
        error "subcircuit $name has no .ends"
    }
    return [join [lrange $lines $first $last] "\n"]
}

# The open-loop deck of col_amp, its operating-point table dropped for an
# extracted netlist, where the @n.xamp.x<device> probes have nothing to read
# because extraction renumbers the devices. Returns the deck's source and the
# figures it prints.
proc bench::open_loop_source {netlist folder} {
    variable root
    set source [file join $root benches gain_open.sp]
    set names {floor_v open_loop_gain_db open_loop_gain_066_db pair_gm_us worst_margin_mv}
    set amplifier [subckt $netlist col_amp]
    if {[regexp -nocase -line {^\s*xm2\s} $amplifier]} {
        return [list $source $names]
    }
    puts "extracted netlist: the open-loop operating-point table is left out"
    set channel [open $source r]
    set text [read $channel]
    close $channel
    regsub {\n\* Operating point at.*?\n(\* top of the output range)} $text "\n\\1" text
    regsub -all -line {^echo "(pair_gm_us|worst_margin_mv) = .*$\n} $text {} text
    file mkdir $folder
    set trimmed [file join $folder gain_open_extracted.sp]
    set channel [open $trimmed w]
    puts -nonewline $channel $text
    close $channel
    return [list $trimmed {floor_v open_loop_gain_db open_loop_gain_066_db}]
}
