# =============================================================================
# post_line.tcl: CMS error, line time and levels of the line bench
# =============================================================================

source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] line.tcl]

if {[catch {
    set table [measure::read_table [file join $env(SIGNOFF_DIR) line_wave.txt]]
    set results [line::analyse $table]
} message]} {
    measure::fail "line bench: $message"
}
line::report $results
