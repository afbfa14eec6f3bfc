# =============================================================================
# test_overflow.tcl: overflow figures from a synthetic two-line part
# =============================================================================

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl measure.tcl]
source [file join $here .. tcl line.tcl]
source [file join $here .. tcl overflow.tcl]

set modes {{normal_o2g64 normal 2} {o2g64 overflow 2}}

# Gate pulse: high between on and off
proc gate {t on off} {
    expr {$t > $on && $t < $off ? 3.3 : 0.0}
}

# Amplifier output, network output and switch gates of one order-2 line that
# starts at `at`. The holders open at 1.0, 1.5, 3.0 and 3.5 us into the line,
# the output moves on 5 ns after each, and the strobe falls at 6 us.
proc line_point {t at levels result vcm} {
    set u [expr {$t - $at}]
    lassign $levels r1 r2 s1 s2
    set aout [expr {$u < 1.005e-6 ? $r1 : $u < 1.505e-6 ? $r2 : $u < 3.005e-6 ? $s1 : $u < 3.505e-6 ? $s2 : 0.3}]
    set x [expr {$u < 4e-6 ? $vcm : $vcm + $result}]
    set busy [expr {$u >= 0 && $u < 6e-6 ? 1.2 : 0.0}]
    set sample [expr {$u >= 5.2e-6 && $u < 6e-6 ? 1.2 : 0.0}]
    set s0 [expr {max([gate $u 0.5e-6 1.05e-6], [gate $u 1.1e-6 1.55e-6], [gate $u 2.5e-6 3.05e-6], [gate $u 3.1e-6 3.55e-6])}]
    set s1 [expr {max([gate $u 0.5e-6 1.0e-6], [gate $u 1.6e-6 1.7e-6])}]
    set s2 [expr {max([gate $u 1.1e-6 1.5e-6], [gate $u 1.6e-6 1.7e-6], [gate $u 3.1e-6 3.5e-6], [gate $u 3.6e-6 3.7e-6])}]
    set s5 [expr {max([gate $u 2.5e-6 3.0e-6], [gate $u 3.6e-6 3.7e-6])}]
    list $busy $sample $aout $x $s0 $s1 $s2 $s5
}

# A part of two lines: a normal one from 1 us whose network output is off
# its expected -185 mV by `offset`, and an overflowing one from 9 us.
proc part_table {args} {
    array set option {offset 1e-3 overflow_levels {0.60 0.58 0.95 0.93} overflow_result -0.35
                      vcm 0.70 lines 2 columns all}
    array set option $args
    set path [makeFile {} overflow_wave.txt]
    set channel [open $path w]
    set names "time v(busy) v(sample) v(out) v(adc) v(col) v(vddh) v(xdut.aout) v(xdut.x) v(xdut.vcm) v(xdut.xcms.s0) v(xdut.xcms.s1) v(xdut.xcms.s2) v(xdut.xcms.s3) v(xdut.xcms.s4) v(xdut.xcms.s5)"
    if {$option(columns) ne "all"} {
        set names [string map [list " $option(columns)" ""] $names]
    }
    puts $channel $names
    for {set i 0} {$i <= 16000} {incr i} {
        set t [expr {$i * 1e-9}]
        if {$t < 8e-6 || $option(lines) < 2} {
            set point [line_point $t 1e-6 {0.40 0.45 0.62 0.60} [expr {-0.185 + $option(offset)}] $option(vcm)]
        } else {
            set point [line_point $t 9e-6 $option(overflow_levels) $option(overflow_result) $option(vcm)]
        }
        lassign $point busy sample aout x s0 s1 s2 s5
        set row [format "%.4e %g %g %.7f %.7f 2.4 3.3 %.6f %.7f %.3f %g %g %g 0 0 %g" \
            $t $busy $sample [expr {$x + 1.0}] [expr {$x + 1.0}] $aout $x $option(vcm) $s0 $s1 $s2 $s5]
        if {$option(columns) ne "all"} {
            set row [lreplace $row end end]
        }
        puts $channel $row
    }
    close $channel
    return [measure::read_table $path]
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# What a script prints to stdout, one line a puts
proc capture {script} {
    global captured
    set captured {}
    rename ::puts ::original_puts
    proc ::puts {args} {
        global captured
        if {[llength $args] == 1 || [lindex $args 0] eq "stdout"} {
            append captured [lindex $args end] "\n"
        } else {
            ::original_puts {*}$args
        }
    }
    set status [catch {uplevel 1 $script} message]
    rename ::puts {}
    rename ::original_puts ::puts
    if {$status} {
        error $message
    }
    return $captured
}

proc figures {output} {
    set found {}
    foreach {whole name value} [regexp -all -inline -line {^(\S+) = (\S+)$} $output] {
        dict set found $name $value
    }
    return $found
}

# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------

test overflow-known {a normal and an overflowing line give their known figures} -body {
    lassign [overflow::analyse [part_table] $modes] normal over
    list [near [dict get $normal expected] -0.185 1e-6] [near [dict get $normal error] 1e-3 1e-6] \
        [dict get $over reset] [dict get $over signal] [near [dict get $over result] -0.35 1e-6] \
        [near [dict get $over highest_reset] 0.60 1e-9]
} -result {1 1 {0.6 0.58} {0.95 0.93} 1 1}

test overflow-report {white reads as the signal mean above the reset mean, in mV} -body {
    set found [figures [capture {overflow::report [overflow::analyse [part_table] $modes]}]]
    list [near [dict get $found overflow_mv] 350 1e-3] [near [dict get $found overflow_o2g64_mv] 350 1e-3] \
        [near [dict get $found overflow_reset_o2g64_v] 0.60 1e-6] \
        [near [dict get $found error_normal_o2g64_mv] 1.0 1e-3] \
        [near [dict get $found expected_normal_o2g64_mv] -185 1e-3]
} -result {1 1 1 1 1}

test overflow-black {an overflowing pixel that reads black gives about 0} -body {
    set found [figures [capture {overflow::report [overflow::analyse \
        [part_table overflow_levels {0.95 0.95 0.95 0.95} overflow_result -0.0004] $modes]}]]
    near [dict get $found overflow_mv] 0.4 1e-3
} -result 1

test overflow-sign {a result above VCM gives a negative figure} -body {
    set found [figures [capture {overflow::report [overflow::analyse [part_table overflow_result 0.2] $modes]}]]
    near [dict get $found overflow_mv] -200 1e-3
} -result 1

test overflow-highest-order {the highest held reset sample in either order} -body {
    set first [lindex [overflow::analyse [part_table overflow_levels {0.61 0.57 0.95 0.93}] $modes] 1]
    set second [lindex [overflow::analyse [part_table overflow_levels {0.57 0.61 0.95 0.93}] $modes] 1]
    list [near [dict get $first highest_reset] 0.61 1e-9] [near [dict get $second highest_reset] 0.61 1e-9]
} -result {1 1}

test overflow-normal-sign {a normal line off by -1 mV gives the same error size} -body {
    near [dict get [lindex [overflow::analyse [part_table offset -1e-3] $modes] 0] error] 1e-3 1e-6
} -result 1

test overflow-line-order {the figures follow the named order of the lines} -body {
    set swapped {{o2g64 overflow 2} {normal_o2g64 normal 2}}
    set found [figures [capture {overflow::report [overflow::analyse [part_table] $swapped]}]]
    near [dict get $found overflow_mv] [expr {1e3 * (0.185 - 1e-3)}] 1e-3
} -result 1

# -----------------------------------------------------------------------------
# Inputs that must fail
# -----------------------------------------------------------------------------

test overflow-missing-line {a part with one line fewer than named fails} -body {
    overflow::analyse [part_table lines 1] $modes
} -returnCodes error -result {1 line starts and 1 strobes, not 2 of each}

test overflow-no-lines {no lines named fails} -body {
    overflow::analyse [part_table] {}
} -returnCodes error -result {no lines named}

test overflow-bad-kind {an unknown line kind fails} -body {
    overflow::analyse [part_table] {{normal_o2g64 normal 2} {o2g64 bright 2}}
} -returnCodes error -match glob -result {*'bright' is not first, normal or overflow}

test overflow-wrong-order {a line read at the wrong CMS order fails} -body {
    overflow::analyse [part_table] {{normal_o2g64 normal 4} {o2g64 overflow 2}}
} -returnCodes error -result {normal_o2g64: 4 sampling instants, not 8}

test overflow-missing-column {a table without the fifth holder gate fails} -body {
    overflow::analyse [part_table columns v(xdut.xcms.s5)] $modes
} -returnCodes error -match glob -result {no column v(xdut.xcms.s5)*}

test overflow-missing-file {a missing table fails} -body {
    measure::read_table [file join [temporaryDirectory] no_such_overflow.txt]
} -returnCodes error -match glob -result {no table at *}

test overflow-garbled {a garbled row fails} -body {
    set path [makeFile "time v(busy)\n0 0\n1e-9 x\n2e-9 0" garbled_overflow.txt]
    measure::read_table $path
} -returnCodes error -match glob -result {*'x' is not a number}

cleanupTests
