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

# five largest devices
set rank 0
foreach pair [lrange [dict get $result devices] 0 4] {
    lassign $pair device value
    incr rank
    puts [format "noise: device %d is %s with %.3g uV rms" $rank [noise::device_name $device] $value]
    measure::figure device${rank}_uv $value
}
