# =============================================================================
# post_noise.tcl: input-referred CMS noise from the .noise densities
# =============================================================================

source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] noise.tcl]

# wrdata puts vector names with spaces in the header (the resistor parts read
# "..._body 1/f noise") and repeats a few part names, so the header is rebuilt
# and the table is cut to the scale, the total and one column a device.
proc device_table {folder name} {
    set source [file join $folder $name.txt]
    if {![file readable $source]} {
        error "no table at $source"
    }
    set channel [open $source r]
    gets $channel header
    set names {}
    foreach word [regexp -all -inline {\S+} $header] {
        if {[regexp {^(frequency|[io]noise_)} $word] || [llength $names] == 0} {
            lappend names $word
        } else {
            lset names end "[lindex $names end]_$word"
        }
    }

    set known [dict create]
    foreach vector $names {
        dict set known $vector 1
    }
    set keep 0
    set kept [lindex $names 0]
    for {set index 1} {$index < [llength $names]} {incr index} {
        set vector [lindex $names $index]
        if {![string match onoise_* $vector] || $vector in $kept} {
            continue
        }
        set part 0
        set cut [string first _ $vector 7]
        while {$cut >= 0} {
            if {[dict exists $known [string range $vector 0 $cut-1]]} {
                set part 1
                break
            }
            set cut [string first _ $vector $cut+1]
        }
        if {!$part} {
            lappend keep $index
            lappend kept $vector
        }
    }

    set target [file join $folder ${name}_devices.txt]
    set output [open $target w]
    puts $output [join $kept " "]
    set row 1
    while {[gets $channel line] >= 0} {
        incr row
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] == 0} {
            continue
        }
        if {[llength $values] != [llength $names]} {
            error "$source line $row has [llength $values] fields for [llength $names] vectors"
        }
        set selected {}
        foreach index $keep {
            lappend selected [lindex $values $index]
        }
        puts $output [join $selected " "]
    }
    close $channel
    close $output
    return [measure::read_table $target]
}

if {[catch {
    set folder $env(SIGNOFF_DIR)
    set low [device_table $folder noise_low]
    set middle [device_table $folder noise_middle]
    set high [device_table $folder noise_high]
    set channel [open [file join $folder [lindex [concat $argv run.log] 0]] r]
    set log [read $channel]
    close $channel
    if {![regexp -line {^column_gain\s*=\s*(\S+)} $log -> gain] || ![string is double -strict $gain]} {
        error "the deck printed no column gain"
    }
    set kelvin [expr {$env(SIGNOFF_TEMP) + 273.15}]
    set result [noise::referred $low $middle $high $gain $kelvin]
} message]} {
    measure::fail "noise bench: $message"
}
puts "noise: an estimate from .noise weighted by the CMS transfer function (order 8, 1.36 us spacing, its mean above 2 MHz), plus kT/C, referred to the column input"
puts "noise: operating point held at the transient levels by bench-only noiseless 1 TOhm paths at the summing node"
dict for {name value} $result {
    measure::figure $name $value
}
