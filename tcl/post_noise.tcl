# =============================================================================
# post_noise.tcl: input-referred CMS noise from the .noise densities
# =============================================================================

source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] noise.tcl]

if {[catch {
    set folder $env(SIGNOFF_DIR)
    set low [noise::device_table $folder noise_low]
    set middle [noise::device_table $folder noise_middle]
    set high [noise::device_table $folder noise_high]
    set channel [open [file join $folder [lindex [concat $argv run.log] 0]] r]
    set log [read $channel]
    close $channel
    if {![regexp -line {^column_gain\s*=\s*(\S+)} $log -> gain] || ![string is double -strict $gain]} {
        error "the deck printed no column gain"
    }
    set kelvin [expr {$env(SIGNOFF_TEMP) + 273.15}]
    set result [noise::referred $low $middle $high $gain $kelvin]

    # fingers of an extracted device under their schematic name
    set text ""
    foreach path [list [file join $folder noise.sp] $env(SIGNOFF_NETLIST)] {
        set channel [open $path r]
        append text [read $channel] "\n"
        close $channel
    }
    set schematics [dict create]
    foreach path [glob -nocomplain [file join $noise::root build netlist *.spice]] {
        set channel [open $path r]
        dict set schematics [file rootname [file tail $path]] [read $channel]
        close $channel
    }
    set budget [noise::budget [dict get $result devices] [noise::device_groups $text $schematics]]
} message]} {
    measure::fail "noise bench: $message"
}
puts [format "noise: an estimate from .noise weighted by the CMS transfer function (order %d, %.3g us spacing, %.3g us gap, its mean above 2 MHz), plus kT/C, referred to the column input" \
    $noise::order [expr {$noise::spacing * 1e6}] [expr {$noise::gap * 1e6}]]
puts [format "noise: noise_cds_uv, noise_o2_uv and noise_o4_uv are the same estimate from .noise weighted by the CMS transfer function for plain CDS (order 1) and orders 2 and 4, at the same spacing and the same %.3g us gap, with the same kT/C terms" \
    [expr {$noise::gap * 1e6}]]
puts "noise: operating point held at the transient levels by bench-only noiseless paths: 100 GOhm at the summing node and the held reference, 10 GOhm at the column source's held gate"
dict for {name value} $result {
    if {$name ne "devices"} {
        measure::figure $name $value
    }
}

# budget by device, fingers added; the five largest are figures too
puts "noise: budget by device after the CMS weighting, fingers of a device added, in uV rms: total, 1/f part, white part"
set rank 0
foreach entry $budget {
    lassign $entry device total flicker white
    incr rank
    if {$rank <= 5} {
        measure::figure device${rank}_uv $total
    }
    if {$total >= 0.5} {
        puts [format "noise: budget %-24s %6.2f %6.2f %6.2f" $device $total $flicker $white]
    }
}
