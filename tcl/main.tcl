# =============================================================================
# main.tcl: one whole-chain line at a corner, figures beside the rows
# =============================================================================

namespace eval main {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # units of the bench's figures, by the end of their names
    variable units {_mv mV _us us _mw mW _v V _pct %}
}

proc main::stop {message} {
    puts stderr "main: $message"
    exit 2
}

# -----------------------------------------------------------------------------
# Specification rows
# -----------------------------------------------------------------------------

# Kit, corners and the rows that the line bench's figures judge, from the
# text of the locked limits file
proc main::limits {text} {
    if {![regexp -line {^kit\s*=\s*"([^"]+)"} $text -> kit]} {
        error "the limits file names no kit"
    }
    set corners {}
    set rows {}
    foreach block [split [string map [list "\[\[" \x01] $text] \x01] {
        if {![regexp -line {^name\s*=\s*"([^"]+)"} $block -> name]} {
            continue
        }
        if {[string match "corner\]\]*" $block]} {
            lappend corners $name
        } elseif {[string match "spec\]\]*" $block] && [regexp -line {^figure\s*=\s*"line\.(\w+)"} $block -> figure]} {
            set low ""
            set high ""
            set unit ""
            regexp -line {^min\s*=\s*(\S+)} $block -> low
            regexp -line {^max\s*=\s*(\S+)} $block -> high
            regexp -line {^unit\s*=\s*"([^"]*)"} $block -> unit
            lappend rows [dict create name $name figure $figure min $low max $high unit $unit]
        }
    }
    if {[llength $corners] == 0} {
        error "the limits file names no corner"
    }
    return [dict create kit $kit corners $corners rows $rows]
}

# -----------------------------------------------------------------------------
# Table
# -----------------------------------------------------------------------------

proc main::unit {figure} {
    variable units
    foreach {suffix unit} $units {
        if {[string match *$suffix $figure]} {
            return $unit
        }
    }
    return ""
}

proc main::status {value low high} {
    if {![string is double -strict $value]} {
        return "not printed"
    }
    if {($low ne "" && $value < $low) || ($high ne "" && $value > $high)} {
        return missed
    }
    return met
}

# Rows of the specification with the figure, its unit and met or missed,
# then every other figure of the bench with its unit
proc main::table {corner rows figures} {
    set lines [list "divshare line at $corner, col_amp from its extracted layout, every other block from its schematic (signoff sim, bench line)" ""]
    lappend lines [format "%-18s %-14s %-12s %-6s %-12s %s" row limit figure unit status source]
    set shown {}
    foreach row $rows {
        dict with row {}
        set bounds {}
        if {$min ne ""} {
            lappend bounds "at least $min"
        }
        if {$max ne ""} {
            lappend bounds "at most $max"
        }
        set limit [join $bounds ", "]
        set value [expr {[dict exists $figures $figure] ? [dict get $figures $figure] : "none"}]
        lappend lines [format "%-18s %-14s %-12s %-6s %-12s %s" $name $limit $value $unit \
            [status $value $min $max] "col_amp extracted"]
        lappend shown $figure
    }
    lappend lines "" "other figures of the line bench (col_amp extracted, other blocks schematic):"
    dict for {name value} $figures {
        if {$name ni $shown} {
            lappend lines [format "  %-26s %-12s %s" $name $value [unit $name]]
        }
    }
    return $lines
}

# -----------------------------------------------------------------------------
# Command
# -----------------------------------------------------------------------------

proc main::run {arguments} {
    variable root
    global env
    cd $root

    # Arguments
    set corner tt
    set kit ihp-sg13g2
    if {[llength $arguments] % 2} {
        stop "option '[lindex $arguments end]' needs a value"
    }
    foreach {option value} $arguments {
        switch -- $option {
            --corner { set corner $value }
            --kit    { set kit $value }
            default  { stop "unknown option '$option' (use --corner NAME --kit NAME)" }
        }
    }

    # Corner and kit, before anything is built
    if {[catch {
        set channel [open signoff/divshare.limits.toml r]
        set limits [limits [read $channel]]
        close $channel
    } message]} {
        stop "signoff/divshare.limits.toml: $message"
    }
    set corners [join [dict get $limits corners] {, }]
    if {$corner eq ""} {
        stop "no corner given: name one of $corners (make line CORNER=tt)"
    }
    if {$corner ni [dict get $limits corners]} {
        stop "unknown corner '$corner': one of $corners"
    }
    if {$kit ne [dict get $limits kit]} {
        stop "unknown kit '$kit': divshare is designed on [dict get $limits kit]"
    }
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        stop "the kit $kit is missing: PDK_ROOT is not set"
    }
    if {![file isdirectory [file join $env(PDK_ROOT) $kit]]} {
        stop "the kit $kit is missing: $env(PDK_ROOT) has no folder $kit"
    }

    # Build, then simulation
    if {[catch {exec make -s all 2>@1} log]} {
        puts stderr $log
        puts stderr "main: the build failed"
        exit 1
    }
    set output build/main/$corner
    set scratch $output.partial
    file delete -force $scratch
    file mkdir $scratch
    if {[catch {exec signoff sim signoff/divshare.toml line --corner $corner --samples 0 2>@1} log]} {
        file delete -force $scratch
        puts stderr $log
        puts stderr "main: the line bench failed at $corner"
        exit 1
    }
    set figures [dict create]
    foreach {whole name value} [regexp -all -inline {(\w+)=([-+0-9.eE]+)} [lindex [regexp -inline -line "^line $corner: .*$" $log] 0]] {
        dict set figures $name $value
    }
    if {[dict size $figures] == 0} {
        file delete -force $scratch
        puts stderr $log
        puts stderr "main: the line bench printed no figures at $corner"
        exit 1
    }

    # Table
    set lines [table $corner [dict get $limits rows] $figures]
    set channel [open $scratch/figures.txt w]
    puts $channel [join $lines "\n"]
    close $channel
    file delete -force $output
    file rename $scratch $output
    puts [join $lines "\n"]
    puts "\ntable written to $output/figures.txt; bench runs in build/signoff/divshare.sim.line/spec/line/$corner"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    main::run $argv
}
