# =============================================================================
# line.tcl: whole-chain line bench, its two parts run side by side
# =============================================================================

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl measure.tcl]
source [file join $root tcl line.tcl]

# Each part starts from power-up. The order-8 line alone is the longest run,
# so the gain-16 lines go in a second ngspice beside it.
set parts {
    line_o8g64 {{o8g64 8}}
    line_g16   {{first_o2g16 2} {o2g16 2} {o4g16 4}}
}

# A deck with every project include read in and $ROOT replaced, as signoff
# does for plain decks
proc expand {path} {
    global root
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

proc compose {part folder} {
    global root env
    set body [expand [file join $root benches $part.sp]]
    set title [lindex [split $body "\n"] 0]
    set deck [file join $folder $part.sp]
    set channel [open $deck w]
    puts $channel $title
    puts $channel ".include $env(SIGNOFF_HEADER)"
    puts $channel ".include $env(SIGNOFF_NETLIST)"
    puts $channel ".include $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    puts $channel [join [lrange [split $body "\n"] 1 end] "\n"]
    puts $channel ".end"
    close $channel
    return $deck
}

set folder $env(SIGNOFF_DIR)
cd $folder
set running {}
foreach {part modes} $parts {
    set deck [compose $part $folder]
    set pipe [open "|ngspice -b $deck 2>@1" r]
    dict set running $part [list $pipe $modes]
}

# A failed part stops the other, so that nothing runs on unwatched
proc stop {message} {
    global running
    dict for {part entry} $running {
        catch {exec kill {*}[pid [lindex $entry 0]]}
    }
    measure::fail $message
}

set figures {}
set power ""
foreach {part entry} $running {
    lassign $entry pipe modes
    set log [read $pipe]
    set status [catch {close $pipe}]
    set channel [open [file join $folder $part.log] w]
    puts $channel $log
    close $channel
    if {$status || [set reason [line::ngspice_error $log]] ne ""} {
        stop "line bench: ngspice failed in $part: [expr {$status ? "exit status non-zero" : $reason}]; see $part.log"
    }
    regexp -line {^power_mw\s*=\s*(\S+)} $log -> power
    if {[catch {
        set table [measure::read_table [file join $folder $part.txt]]
        lappend figures {*}[line::analyse $table $modes]
    } message]} {
        stop "line bench, $part: $message"
    }
    dict unset running $part
}
if {![string is double -strict $power] || $power eq ""} {
    measure::fail "line bench: the order-8 part printed no power"
}
line::report $figures
measure::figure power_mw $power
