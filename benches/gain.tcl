# =============================================================================
# gain.tcl: closed-loop gain and open-loop operating point, side by side
# =============================================================================

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl measure.tcl]
source [file join $root tcl bench.tcl]

# The open-loop copy runs in its own ngspice: next to the two closed-loop
# amplifiers its operating point does not converge.
set parts {
    gain      {error16_pct error64_pct az_level_v drift_uv_per_us summing_node_current_pa}
    gain_open {floor_v open_loop_gain_db open_loop_gain_066_db pair_gm_us worst_margin_mv}
}

# bias_tree is a cell of the whole chain's configuration, not of col_amp's own
set extra {}
set channel [open $env(SIGNOFF_NETLIST) r]
set netlist [read $channel]
close $channel
if {![regexp -nocase -line {^\s*\.subckt\s+bias_tree\s} $netlist]} {
    lappend extra ".include [file join $root build netlist bias_tree.spice]"
}

set folder $env(SIGNOFF_DIR)
set sources {}
foreach {part names} $parts {
    dict set sources $part [file join $root benches $part.sp]
}

lassign [bench::open_loop_source $netlist [file join $folder gain_open]] source names
dict set sources gain_open $source
dict set parts gain_open $names

set decks {}
foreach {part names} $parts {
    dict set decks $part [bench::compose [dict get $sources $part] [file join $folder $part] $extra]
}
if {[catch {bench::run $decks} logs]} {
    measure::fail "gain bench: $logs"
}

# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

set values {}
foreach {part names} $parts {
    set log [dict get $logs $part]
    foreach name $names {
        if {![regexp -line "^$name\\s*=\\s*(\\S+)\\s*$" $log -> value] || ![string is double -strict $value]} {
            measure::fail "gain bench: the $part part printed no $name"
        }
        dict set values $name $value
    }
    foreach line [regexp -all -inline -line {^op \S+: .*$} $log] {
        puts $line
    }
}
dict for {name value} $values {
    measure::figure $name $value
}
if {[regexp -line {^open_loop_gain_040_db\s*=\s*(\S+)\s*$} [dict get $logs gain_open] -> value]
        && [string is double -strict $value]} {
    measure::figure open_loop_gain_040_db $value
}

# autozero level against the output floor
measure::figure az_margin_mv [expr {1e3 * ([dict get $values az_level_v] - [dict get $values floor_v])}]
