# =============================================================================
# noise.tcl: noise bench, transient levels then .noise at them
# =============================================================================

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl measure.tcl]
source [file join $root tcl bench.tcl]

# -----------------------------------------------------------------------------
# Levels
# -----------------------------------------------------------------------------

# transient end, 3 us after the autozero release
set end 7e-6

# -----------------------------------------------------------------------------
# Decks and runs
# -----------------------------------------------------------------------------

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# The bench circuit with the cells in front, and the control section apart
proc split_bench {} {
    global root env
    set lines [split [read_file [file join $root benches noise.sp]] "\n"]
    set start [lsearch -regexp $lines {^\.control}]
    set stop [lsearch -regexp $lines {^\.endc}]
    if {$start < 0 || $stop < $start} {
        measure::fail "noise bench: benches/noise.sp has no control section"
    }
    set circuit [list [lindex $lines 0] \
        ".include $env(SIGNOFF_HEADER)" \
        ".include $env(SIGNOFF_NETLIST)" \
        ".include $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice" \
        {*}[lrange $lines 1 $start-1]]
    return [list [join $circuit "\n"] [lrange $lines $start+1 $stop-1]]
}

proc run {name deck} {
    global folder
    set path [file join $folder $name.sp]
    write_file $path $deck
    if {[catch {bench::run_deck $path} log]} {
        measure::fail "noise bench: $log"
    }
    return $log
}

proc value {log name part} {
    if {![regexp -line "^$name\\s*=\\s*(\\S+)" $log -> number] || ![string is double -strict $number]} {
        measure::fail "noise bench: the $part part printed no $name"
    }
    return $number
}

set folder $env(SIGNOFF_DIR)
cd $folder
lassign [split_bench] circuit control

# -----------------------------------------------------------------------------
# Transient from power-up, through the autozero release
# -----------------------------------------------------------------------------

# The transient runs without the bench-only DC paths, which would drain the
# held nodes towards their 0 V sources.
set free [join [lsearch -all -inline -not -regexp [split $circuit "\n"] {(?i)^(vhold|rsum|rfb|vheld|rheld|vgate|rgate)\s}] "\n"]

set log [run noise_transient [join [list $free \
    ".control" \
    "set num_threads=1" \
    "save v(aout) v(xdut.xamp.x) v(xdut.xamp.vrh) v(xdut.xsource.vbh)" \
    "tran 2n $end" \
    "meas tran out_level find v(aout) at=$end" \
    "meas tran sum_level find v(xdut.xamp.x) at=$end" \
    "meas tran held_level find v(xdut.xamp.vrh) at=$end" \
    "meas tran gate_level find v(xdut.xsource.vbh) at=$end" \
    "wrnodev transient.ic" \
    ".endc" \
    ".end"] "\n"]]
set out [value $log out_level transient]
set sum [value $log sum_level transient]
set held [value $log held_level transient]
set gate [value $log gate_level transient]

# The operating point does not converge from scratch (the bias tree has a
# zero-current solution), so it starts from the transient node voltages.
set nodesets {}
foreach line [split [read_file transient.ic] "\n"] {
    if {[regexp {^\.ic\s+(.*)$} $line -> assignment]} {
        lappend nodesets ".nodeset $assignment"
    }
}
if {[llength $nodesets] == 0} {
    measure::fail "noise bench: the transient wrote no node voltages"
}
write_file transient_nodeset.sp "[join $nodesets "\n"]\n"

# -----------------------------------------------------------------------------
# Operating point, gain and noise densities
# -----------------------------------------------------------------------------

set log [run noise [join [list $circuit \
    ".include transient_nodeset.sp" \
    ".control" \
    "set out_transient = $out" \
    "set sum_transient = $sum" \
    "set held_transient = $held" \
    "set gate_transient = $gate" \
    {*}$control \
    ".endc" \
    ".end"] "\n"]]
foreach name {op_error_mv sum_error_mv held_error_mv gate_error_mv sum_current_pa out_level_v hold_level_v
        source_margin_mv follower_gm_us col_level_v column_gain} {
    measure::figure $name [value $log $name noise]
}

# A density taken away from the transient bias point is not the column's
if {abs([value $log op_error_mv noise]) >= 5} {
    measure::fail "noise bench: the operating point misses the transient output level by [value $log op_error_mv noise] mV"
}

if {[catch {exec tclsh [file join $root tcl post_noise.tcl] noise.log 2>@1} report]} {
    measure::fail "noise bench: post script failed: $report"
}
puts $report
