# =============================================================================
# flow.tcl: cms_sequencer through OpenROAD, route and slack figures
# =============================================================================

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl measure.tcl]
source [file join $root tcl flow.tcl]

set design   cms_sequencer
set platform ihp-sg13g2
set work     [file join $root build flow]

# -----------------------------------------------------------------------------
# Tools
# -----------------------------------------------------------------------------

if {![info exists env(FLOW_HOME)] || ![file readable [file join $env(FLOW_HOME) Makefile]]} {
    measure::fail "flow bench: no OpenROAD flow Makefile under \$FLOW_HOME"
}
foreach tool {make yosys openroad} {
    if {[auto_execok $tool] eq ""} {
        measure::fail "flow bench: missing tool $tool"
    }
}

# -----------------------------------------------------------------------------
# Flow, RTL to routed and extracted layout
# -----------------------------------------------------------------------------

# A config change does not remake the flow's steps, so every run starts empty
file delete -force $work
file mkdir $work
set make_log [file join $work make.log]
if {[catch {exec make -f [file join $env(FLOW_HOME) Makefile] \
                DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work >& $make_log}]} {
    set channel [open $make_log r]
    set tail [lrange [split [string trimright [read $channel]] "\n"] end-15 end]
    close $channel
    puts stderr [join $tail "\n"]
    measure::fail "flow bench: the flow failed, see $make_log"
}

set results [file join $work results $platform $design base]
set logs    [file join $work logs $platform $design base]

# -----------------------------------------------------------------------------
# Routing and size
# -----------------------------------------------------------------------------

if {[catch {
    set violations [flow::count [file join $logs 5_2_route.json] detailedroute__route__drc_errors]
    set cells [flow::count [file join $logs 6_report.json] finish__design__instance__count__stdcell]
} message]} {
    measure::fail "flow bench: $message"
}

# -----------------------------------------------------------------------------
# Timing, one OpenROAD session a corner
# -----------------------------------------------------------------------------

set libraries [file join $env(FLOW_HOME) platforms $platform lib]
set corners {
    slow sg13g2_stdcell_slow_1p08V_125C.lib
    fast sg13g2_stdcell_fast_1p32V_m40C.lib
}

set timed [dict create]
foreach {corner liberty} $corners {
    set script [file join $work sta_$corner.tcl]
    set log [file join $work sta_$corner.log]
    if {[catch {
        set text [flow::session [file join $libraries $liberty] [file join $results 6_final.odb] \
                      [file join $root flow constraint.sdc] [file join $results 6_final.spef]]
        set channel [open $script w]
        puts $channel $text
        close $channel
        exec openroad -no_init -no_splash -exit $script >& $log
        set channel [open $log r]
        dict set timed $corner [flow::slacks [read $channel]]
        close $channel
    } message]} {
        measure::fail "flow bench: $corner corner: $message (log $log)"
    }
}
set worst [flow::worst $timed]

# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

measure::figure route_violations $violations
measure::figure setup_slack_ns [lindex [dict get $worst setup] 0]
measure::figure hold_slack_ns [lindex [dict get $worst hold] 0]
foreach {corner liberty} $corners {
    measure::figure setup_slack_${corner}_ns [dict get $timed $corner setup]
    measure::figure hold_slack_${corner}_ns [dict get $timed $corner hold]
}
measure::figure cell_count $cells
puts "flow bench: worst setup at the [lindex [dict get $worst setup] 1] corner,\
      worst hold at the [lindex [dict get $worst hold] 1] corner"
