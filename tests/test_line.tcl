# =============================================================================
# test_line.tcl: line figures from a synthetic order-2 line
# =============================================================================

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl measure.tcl]
source [file join $here .. tcl line.tcl]
set line::modes {{o2g16 2}}

# Gate pulse: high between on and off, with 1 ns edges
proc gate {t on off} {
    expr {$t > $on && $t < $off ? 3.3 : 0.0}
}

# One order-2 line: busy from 1 us, strobe at 7 us, subtraction at 5 us.
# Reset samples 0.40 and 0.45 V, signal samples 0.62 and 0.60 V, so the
# expected result is -185 mV; the network gives it with an offset.
proc line_table {args} {
    array set option {offset 1e-3 adc_tau 50e-9 holds 4 vcm 0.70}
    array set option $args
    set path [makeFile {} line_wave.txt]
    set channel [open $path w]
    puts $channel "time v(busy) v(sample) v(out) v(adc) v(col) v(vddh) v(xdut.aout) v(xdut.x) v(xdut.vcm) v(xdut.xcms.s0) v(xdut.xcms.s1) v(xdut.xcms.s2) v(xdut.xcms.s3) v(xdut.xcms.s4) v(xdut.xcms.s5)"
    set result [expr {$option(vcm) - 0.185 + $option(offset)}]
    for {set i 0} {$i <= 8000} {incr i} {
        set t [expr {$i * 1e-9}]
        set busy [expr {$t >= 1e-6 && $t < 7e-6 ? 1.2 : 0.0}]
        set sample [expr {$t >= 6.2e-6 && $t < 7e-6 ? 1.2 : 0.0}]
        set aout [expr {$t < 2.2e-6 ? 0.40 : $t < 3.5e-6 ? 0.45 : $t < 4.2e-6 ? 0.62 : 0.60}]
        set x [expr {$t < 5e-6 ? $option(vcm) : $result}]
        set out [expr {$x + 1.0}]
        set adc [expr {$t < 5e-6 ? $option(vcm) + 1.0 : $result + 1.0 + 0.185 * exp(-($t - 5e-6) / $option(adc_tau))}]
        if {$t > 7.02e-6} {
            set adc [expr {$result + 1.0 + 0.185 * exp(-(7.02e-6 - 5e-6) / $option(adc_tau))}]
        }
        set s0 [expr {max([gate $t 1.5e-6 2.05e-6], [gate $t 2.1e-6 2.55e-6], [gate $t 3.5e-6 4.05e-6], [gate $t 4.1e-6 4.55e-6])}]
        set s1 [expr {max([gate $t 1.5e-6 2.0e-6], [gate $t 2.6e-6 2.7e-6])}]
        set s2 [expr {max([gate $t 2.1e-6 2.5e-6], [gate $t 2.6e-6 2.7e-6], [gate $t 4.1e-6 4.5e-6], [gate $t 4.6e-6 4.7e-6])}]
        set s5 [expr {max([gate $t 3.5e-6 4.0e-6], [gate $t 4.6e-6 4.7e-6])}]
        if {$option(holds) < 4} {
            set s5 0.0
        }
        puts $channel [format "%.4e %g %g %.7f %.7f 2.4 3.3 %.6f %.7f %.3f %g %g %g 0 0 %g" \
            $t $busy $sample $out $adc $aout $x $option(vcm) $s0 $s1 $s2 $s5]
    }
    close $channel
    return [measure::read_table $path]
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

test line-known {expected result, error, time and headroom of a known line} -body {
    set result [lindex [line::analyse [line_table]] 0]
    list [near [dict get $result expected] -0.185 1e-6] [near [dict get $result error] 1e-3 1e-6] \
        [near [dict get $result time] 6e-6 2e-9] [dict get $result complete] \
        [near [dict get $result headroom] 0.9 1e-9] [near [dict get $result buffer_gain] 1.0 1e-6]
} -result {1 1 1 1 1 1}

test line-samples {the reset and signal samples are the held levels, in order} -body {
    set result [lindex [line::analyse [line_table]] 0]
    list [dict get $result reset] [dict get $result signal]
} -result {{0.4 0.45} {0.62 0.6}}

test line-sign {an offset of the other sign gives the same error size} -body {
    set result [lindex [line::analyse [line_table offset -1e-3]] 0]
    near [dict get $result error] 1e-3 1e-6
} -result 1

test line-cms-error {a 3 mV CMS error leaves the line incomplete, with no time} -body {
    set result [lindex [line::analyse [line_table offset 3e-3]] 0]
    list [dict get $result complete] [near [dict get $result error] 3e-3 1e-6]
} -result {0 1}

test line-cms-error-report {an incomplete line prints why and no time} -body {
    line::report [line::analyse [line_table offset 3e-3]]
} -match glob -output "*line o2g16 not complete at the strobe: CMS error 3.000 mV*" 

test line-adc-slow {an ADC load still moving at the strobe leaves the line incomplete} -body {
    set result [lindex [line::analyse [line_table adc_tau 1e-6]] 0]
    list [dict get $result complete] [expr {abs([dict get $result adc_error]) > 0.2e-3}]
} -result {0 1}

test line-complete-report {a complete line prints its time in us} -body {
    line::report [line::analyse [line_table]]
} -match glob -output "*time_o2g16_us = 6.000*"

test line-missing-sample {a missing sampling instant fails} -body {
    line::analyse [line_table holds 3]
} -returnCodes error -match glob -result {o2g16: 3 sampling instants, not 4}

cleanupTests
