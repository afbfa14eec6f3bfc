# =============================================================================
# main.tcl: one whole-chain line at a corner, figures beside the rows
# =============================================================================

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

proc usage_error {message} {
    puts stderr "main: $message"
    exit 2
}

# Arguments
set corner tt
set kit ihp-sg13g2
foreach {option value} $argv {
    switch -- $option {
        --corner { set corner $value }
        --kit    { set kit $value }
        default  { usage_error "unknown option '$option' (use --corner NAME --kit NAME)" }
    }
}
if {[llength $argv] % 2} {
    usage_error "option '[lindex $argv end]' needs a value"
}

# Corners and kit from the specification's limits
set channel [open signoff/divshare.limits.toml r]
set limits [read $channel]
close $channel
regexp -line {^kit\s*=\s*"([^"]+)"} $limits -> known_kit
set corners {}
set rows {}
foreach block [split [string map [list "\[\[" \x01] $limits] \x01] {
    regexp -line {^name\s*=\s*"([^"]+)"} $block -> name
    if {[string match "corner\]\]*" $block]} {
        lappend corners $name
    } elseif {[string match "spec\]\]*" $block] && [regexp -line {^figure\s*=\s*"line\.(\w+)"} $block -> figure]} {
        set bound ""
        regexp -line {^max\s*=\s*(\S+)} $block -> bound
        set unit ""
        regexp -line {^unit\s*=\s*"([^"]*)"} $block -> unit
        lappend rows [list $name $figure "<= $bound" $unit]
    }
}
if {$kit ne $known_kit} {
    usage_error "unknown kit '$kit': divshare is designed on $known_kit"
}
if {$corner ni $corners} {
    usage_error "unknown corner '$corner': one of [join $corners {, }]"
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
if {[catch {exec signoff sim signoff/divshare.toml line --corner $corner 2>@1} log]} {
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
set lines [list "divshare line at $corner, from the schematic netlists (signoff sim, bench line)" ""]
lappend lines [format "%-18s %-12s %-12s %s" row limit figure source]
foreach row $rows {
    lassign $row name figure bound unit
    set value [expr {[dict exists $figures $figure] ? [dict get $figures $figure] : "missing"}]
    lappend lines [format "%-18s %-12s %-12s %s" $name "$bound $unit" $value schematic]
}
lappend lines "" "other figures of the line bench (schematic):"
dict for {name value} $figures {
    lappend lines [format "  %-24s %s" $name $value]
}
set channel [open $scratch/figures.txt w]
puts $channel [join $lines "\n"]
close $channel
file delete -force $output
file rename $scratch $output
puts [join $lines "\n"]
