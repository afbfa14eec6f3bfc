# =============================================================================
# line.tcl: whole-chain line bench, its two parts run side by side
# =============================================================================

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl measure.tcl]
source [file join $root tcl bench.tcl]
source [file join $root tcl line.tcl]
source [file join $root tcl overflow.tcl]

# Each part starts from power-up. The order-8 line alone is the longest run,
# so the gain-16 lines go in a second ngspice beside it, and the dark lines
# of both modes in two more.
set parts [concat {
    line_o8g64 {{o8g64 8 64 zero}}
    line_g16   {{first_o2g16 2 16 zero1} {o2g16 2 16 zero2} {o4g16 4 16 zero4}}
} $line::dark_parts]

set line::vdd $env(SIGNOFF_VDD)

# Overflow case: label, kind and order of each line of a part. The other
# parts' lines, which run with the clamp too, show that it leaves a normal
# reading alone.
set overflow_parts {
    line_overflow {{o2g64 overflow 2} {o2g16 overflow 2}}
}

set folder $env(SIGNOFF_DIR)
set decks {}
foreach {part modes} [concat $parts $overflow_parts] {
    dict set decks $part [bench::compose [file join $root benches $part.sp] $folder]
}
if {[catch {bench::run $decks} logs]} {
    measure::fail "line bench: $logs"
}

if {[catch {line::analyse_parts $decks $folder $parts} figures]} {
    measure::fail "line bench, $figures"
}
if {[catch {line::power [dict get $logs line_o8g64]} power]
        || [catch {line::supply_power [dict get $logs line_o8g64]} supplies]} {
    measure::fail "line bench: [expr {[info exists supplies] ? $supplies : $power}]"
}
line::report $figures
if {[catch {
    line::report_gain $figures {o8g64 o2g16}
    line::report_dark $figures
} message]} {
    measure::fail "line bench: $message"
}

foreach {part modes} $overflow_parts {
    if {[catch {
        overflow::report [overflow::analyse [measure::read_table [file join $folder $part.txt]] $modes]
    } message]} {
        measure::fail "line bench, $part: $message"
    }
}
measure::figure power_mw $power
measure::figure power_vdd_mw [lindex $supplies 0]
measure::figure power_vddh_mw [lindex $supplies 1]
