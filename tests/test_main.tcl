# =============================================================================
# test_main.tcl: arguments, kit and table of the main command
# =============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl main.tcl]

proc main {args} {
    set status [catch {exec tclsh [file join $::root tcl main.tcl] {*}$args} output]
    list $status $output
}

# The command with PDK_ROOT set to a value, or unset for {}
proc main_kit {pdk_root args} {
    set saved $::env(PDK_ROOT)
    if {$pdk_root eq ""} {
        unset ::env(PDK_ROOT)
    } else {
        set ::env(PDK_ROOT) $pdk_root
    }
    set result [main {*}$args]
    set ::env(PDK_ROOT) $saved
    return $result
}

# -----------------------------------------------------------------------------
# Refusals, before anything is built
# -----------------------------------------------------------------------------

test main-kit {a kit that is not on this machine is refused} -body {
    main --corner tt --kit nokit
} -match glob -result {1 {*unknown kit 'nokit'*}}

test main-kit-nothing-written {a refused kit leaves no output} -body {
    main --corner nokit_corner --kit nokit
    file exists [file join $::root build main nokit_corner]
} -result 0

test main-kit-missing {a PDK_ROOT without the kit names the missing kit} -body {
    main_kit [makeDirectory empty_pdk] --corner tt
} -match glob -result {1 {main: the kit ihp-sg13g2 is missing: */empty_pdk has no folder ihp-sg13g2}}

test main-kit-unset {an unset PDK_ROOT is refused} -body {
    main_kit {} --corner tt
} -result {1 {main: the kit ihp-sg13g2 is missing: PDK_ROOT is not set}}

test main-kit-missing-nothing-built {a missing kit stops before the build} -body {
    set before [file exists [file join $::root build main tt.partial]]
    main_kit [makeDirectory empty_pdk] --corner tt
    list $before [file exists [file join $::root build main tt.partial]]
} -result {0 0}

test main-corner {an unknown corner is refused and lists the corners} -body {
    main --corner typical
} -match glob -result {1 {*unknown corner 'typical': one of tt, ss_hot, ss_cold, ff_hot, ff_cold*}}

test main-corner-empty {an empty corner names the valid ones} -body {
    main --corner ""
} -match glob -result {1 {main: no corner given: name one of tt, ss_hot, ss_cold, ff_hot, ff_cold*}}

test main-corner-nothing-written {a refused corner leaves no output} -body {
    main --corner typical
    list [file exists [file join $::root build main typical]] \
        [file exists [file join $::root build main typical.partial]]
} -result {0 0}

test main-option {an unknown option is refused} -body {
    main --gain 64
} -match glob -result {1 {*unknown option '--gain'*}}

test main-option-value {an option without a value is refused} -body {
    main --corner
} -match glob -result {1 {*option '--corner' needs a value}}

# -----------------------------------------------------------------------------
# Rows and table
# -----------------------------------------------------------------------------

set limits {
kit = "ihp-sg13g2"

[[corner]]
name = "tt"

[[spec]]
name   = "function"
figure = "line.error_o8g64_mv"
max    = 2
unit   = "mV"

[[spec]]
name   = "headroom"
figure = "line.col_headroom_v"
min    = 0.6
unit   = "V"

[[spec]]
name   = "gain16"
figure = "gain.error16_pct"
max    = 2
}

test limits-rows {the line bench's rows with their bounds and units, no other bench's} -body {
    set parsed [main::limits $::limits]
    list [dict get $parsed kit] [dict get $parsed corners] \
        [lmap row [dict get $parsed rows] {list [dict get $row name] [dict get $row min] [dict get $row max] [dict get $row unit]}]
} -result {ihp-sg13g2 tt {{function {} 2 mV} {headroom 0.6 {} V}}}

test limits-no-kit {a limits text without a kit fails} -body {
    main::limits {[[corner]]
name = "tt"}
} -returnCodes error -result {the limits file names no kit}

test limits-locked {the project's limits give the line rows} -body {
    set channel [open [file join $::root signoff divshare.limits.toml] r]
    set parsed [main::limits [read $channel]]
    close $channel
    lsort [lmap row [dict get $parsed rows] {dict get $row name}]
} -match glob -result {*function function_typical line_o2g16 line_o8g64 power*}

test table-status {met, missed and not printed against each bound, with units} -body {
    set rows [dict get [main::limits $::limits] rows]
    set lines [main::table tt $rows {error_o8g64_mv 2.5 time_o8g64_us 27.2 power_mw 0.397 buffer_gain 0.994}]
    list [regexp {function\s+at most 2\s+2.5\s+mV\s+missed\s+col_amp extracted} [join $lines \n]] \
        [regexp {headroom\s+at least 0.6\s+none\s+V\s+not printed} [join $lines \n]] \
        [regexp {time_o8g64_us\s+27.2\s+us} [join $lines \n]] [regexp {power_mw\s+0.397\s+mW} [join $lines \n]]
} -result {1 1 1 1}

test table-met {a figure inside its bound is met, either bound} -body {
    set rows [dict get [main::limits $::limits] rows]
    set text [join [main::table tt $rows {error_o8g64_mv 0.02 col_headroom_v 1.09}] \n]
    list [regexp {function\s+at most 2\s+0.02\s+mV\s+met} $text] [regexp {headroom\s+at least 0.6\s+1.09\s+V\s+met} $text]
} -result {1 1}

test table-below {a figure under its least bound is missed} -body {
    set rows [dict get [main::limits $::limits] rows]
    regexp {headroom\s+at least 0.6\s+0.5\s+V\s+missed} [join [main::table tt $rows {col_headroom_v 0.5}] \n]
} -result 1

cleanupTests
