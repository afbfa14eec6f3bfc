# =============================================================================
# test_cms.tcl: sampling instants, levels and switch gaps of the cms bench
# =============================================================================

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl measure.tcl]
source [file join $here .. tcl cms.tcl]

# Gate pulses of one path at 3.3 V, edges of 1 ns, on a 1 ns grid
proc pulse {t pulses} {
    foreach {on off} $pulses {
        if {$t > $on && $t < $off} {
            return 3.3
        }
    }
    return 0.0
}

# s0 tracks twice; s1 holds at 150 ns, s2 at 300 ns; s1 and s2 then share.
# The share of s1 and s2 rises GAP_A after s0 falls (both touch the bus), and
# s6 rises GAP_B after s1's share pulse ends (both touch C1).
proc gates {gap_a gap_b {input_step 0}} {
    set path [makeFile {} cms_wave.txt]
    set channel [open $path w]
    puts $channel "time v(in) v(p.s0) v(p.s1) v(p.s2) v(p.s3) v(p.s4) v(p.s5) v(p.s6) v(p.s7) v(p.s8)"
    set share [expr {320e-9 + $gap_a}]
    for {set i 0} {$i <= 800} {incr i} {
        set t [expr {$i * 1e-9}]
        set in [expr {$t < 170e-9 ? 0.40 : 0.45}]
        if {$input_step && $t > 250e-9} {
            set in [expr {0.45 + 0.01 * ($t - 250e-9) / 100e-9}]
        }
        puts $channel [format "%.3e %.6f %g %g %g 0 0 0 %g 0 0" $t $in \
            [pulse $t {10e-9 160e-9 210e-9 320e-9}] \
            [pulse $t [list 10e-9 150e-9 $share [expr {$share + 40e-9}]]] \
            [pulse $t [list 210e-9 300e-9 $share [expr {$share + 40e-9}]]] \
            [pulse $t [list [expr {$share + 40e-9 + $gap_b}] 790e-9]]]
    }
    close $channel
    return [measure::read_table $path]
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

test cms-instants {holds are the bus-gate falls while the track gate is high} -body {
    set times [cms::instants [gates 20e-9 30e-9] p 1.65]
    list [llength $times] [near [lindex $times 0] 150e-9 1e-9] [near [lindex $times 1] 300e-9 1e-9]
} -result {2 1 1}

test cms-levels {levels are read just ahead of each instant} -body {
    cms::levels [gates 20e-9 30e-9] v(in) {150e-9 300e-9}
} -result {0.4 0.45}

test cms-levels-moving {an input still moving at the sample fails} -body {
    cms::levels [gates 20e-9 30e-9 1] v(in) {150e-9 400e-9}
} -returnCodes error -match glob -result {v(in) still moves*}

test cms-gap-bus {the smaller of two hand-overs, the bus one} -body {
    near [cms::gap [gates 15e-9 30e-9] p 1.65] 15e-9 1.5e-9
} -result 1

test cms-gap-cap {the smaller of two hand-overs, the capacitor one} -body {
    near [cms::gap [gates 30e-9 15e-9] p 1.65] 15e-9 1.5e-9
} -result 1

test cms-gap-overlap {a switch closing before another opens is a negative gap} -body {
    expr {[cms::gap [gates 20e-9 -5e-9] p 1.65] < 0}
} -result 1

cleanupTests
