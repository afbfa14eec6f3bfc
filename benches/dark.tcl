# =============================================================================
# dark.tcl: dark line of the whole chain, for mismatch samples
# =============================================================================

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl measure.tcl]
source [file join $root tcl bench.tcl]
source [file join $root tcl line.tcl]

set line::vdd $env(SIGNOFF_VDD)

set folder $env(SIGNOFF_DIR)
set decks {}
foreach {part modes} $line::sampled_dark_parts {
    dict set decks $part [bench::compose [file join $root benches $part.sp] $folder]
}
if {[catch {bench::run $decks} message]} {
    measure::fail "dark bench: $message"
}

if {[catch {line::analyse_parts $decks $folder $line::sampled_dark_parts} results]} {
    measure::fail "dark bench, $results"
}
if {[catch {line::report_dark $results} message]} {
    measure::fail "dark bench: $message"
}
