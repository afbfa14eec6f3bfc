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
puts "noise: an estimate from .noise weighted by the CMS transfer function (order 8, 1.36 us spacing, its mean above 2 MHz), plus kT/C, referred to the column input"
puts "noise: operating point held at the transient levels by bench-only noiseless 1 TOhm paths at the summing node"
dict for {name value} $result {
    measure::figure $name $value
}
