# =============================================================================
# test_line.tcl: line figures from a synthetic order-2 line
# =============================================================================

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl measure.tcl]
source [file join $here .. tcl line.tcl]

# Gain-16 order-2 line whose cycle 0 is at 1 us: holds planned at 3.06,
# 3.56, 5.26 and 5.76 us
set params [measure::deck_params ".param cycle = 20n\n.param zero2 = 1.02u"]
set modes {{o2g16 2 16 zero2}}

proc gate {t on off} {
    expr {$t > $on && $t < $off ? 3.3 : 0.0}
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# One order-2 line. The amplifier output takes 0.40 and 0.45 V in the reset
# slots and 0.62 and 0.60 V in the signal slots, each until 5 ns after its
# planned hold, so the expected result is -185 mV. The holder gates fall
# 2.5 ns after the planned holds; shares follow with the track gate low.
# holds 3 leaves the last hold out, holds 5 adds one in the second slot.
# cms is the result that the network forms from what it held.
# busy falls 100 ns after the strobe, and the column sits 0.9 V below VDDH at
# the first reset hold and 1.1 V at the second (col_low swaps them), so the
# column steps 0.1 V from reset to signal, and col_drop more. The ADC load
# jumps by adc_step off its final value at the subtraction and decays.
proc line_table {args} {
    array set option {offset 1e-3 adc_tau 50e-9 adc_step 0.185 holds 4 vcm 0.70 col_low 0
                      col_drop 0.0 busy_from 1e-6 busy_to 7.2e-6 strobe 7.1e-6 cms -0.185
                      levels {0.40 0.45 0.62 0.60 0.58}}
    array set option $args
    set planned [measure::hold_instants 1e-6 20e-9 16 2]
    set levels $option(levels)
    set cols [expr {$option(col_low) ? {2.2 2.4} : {2.4 2.2}}]
    set path [makeFile {} line_wave.txt]
    set channel [open $path w]
    puts $channel "time v(busy) v(sample) v(out) v(adc) v(col) v(vddh) v(xdut.aout) v(xdut.x) v(xdut.vcm) v(xdut.xcms.s0) v(xdut.xcms.s1) v(xdut.xcms.s2) v(xdut.xcms.s3) v(xdut.xcms.s4) v(xdut.xcms.s5)"
    set result [expr {$option(vcm) + $option(cms) + $option(offset)}]
    set subtract 6.04e-6
    set holds [lrange $planned 0 $option(holds)-1]
    if {$option(holds) > 4} {
        lappend holds [expr {[lindex $planned 1] + 500e-9}]
    }
    for {set i 0} {$i <= 8200} {incr i} {
        set t [expr {$i * 1e-9}]
        set busy [expr {$t >= $option(busy_from) && $t < $option(busy_to) ? 1.2 : 0.0}]
        set sample [expr {$t >= 6.3e-6 && $t < $option(strobe) ? 1.2 : 0.0}]
        set slot 0
        while {$slot < 4 && $t >= [lindex $planned $slot] + 5e-9} {
            incr slot
        }
        set aout [lindex $levels $slot]
        set col [lindex $cols [expr {$t < 3.3e-6 ? 0 : 1}]]
        if {$t >= 4.5e-6} {
            set col [expr {$col - $option(col_drop)}]
        }
        set x [expr {$t < $subtract ? $option(vcm) : $result}]
        set out [expr {$x + 1.0}]
        set settle [expr {min($t, $option(strobe) + 20e-9)}]
        set adc [expr {$t < $subtract ? $option(vcm) + 1.0 \
                       : $result + 1.0 + $option(adc_step) * exp(-($settle - $subtract) / $option(adc_tau))}]
        set s0 0.0
        set s1 0.0
        set s2 0.0
        set s5 0.0
        foreach time $holds gate [lrange {s1 s2 s5 s2 s1} 0 [llength $holds]-1] {
            set s0 [expr {max($s0, [gate $t [expr {$time - 300e-9}] [expr {$time + 20e-9}]])}]
            set $gate [expr {max([set $gate], [gate $t [expr {$time - 250e-9}] [expr {$time + 2.5e-9}]])}]
        }
        foreach time $holds {
            if {$t > $time + 60e-9 && $t < $time + 100e-9} {
                set s1 3.3
                set s2 3.3
            }
        }
        puts $channel [format "%.4e %g %g %.7f %.7f %.7f 3.3 %.6f %.7f %.3f %g %g %g 0 0 %g" \
            $t $busy $sample $out $adc $col $aout $x $option(vcm) $s0 $s1 $s2 $s5]
    }
    close $channel
    return [measure::read_table $path]
}

proc analysed {args} {
    lindex [line::analyse [line_table {*}$args] $::params $::modes] 0
}

# -----------------------------------------------------------------------------
# Figures of one line
# -----------------------------------------------------------------------------

test line-known {expected result, error, time and headroom of a known line} -body {
    set result [analysed]
    list [near [dict get $result expected] -0.185 1e-6] [near [dict get $result error] 1e-3 1e-6] \
        [near [dict get $result time] 6.1e-6 2e-9] [dict get $result complete] \
        [near [dict get $result headroom] 0.9 1e-9] [near [dict get $result buffer_gain] 1.0 1e-6]
} -result {1 1 1 1 1 1}

test line-samples {the levels are read ahead of the planned holds, in order} -body {
    set result [analysed]
    list [dict get $result reset] [dict get $result signal]
} -result {{0.4 0.45} {0.62 0.6}}

test line-time-strobe {the line time ends at the strobe, not where busy falls} -body {
    set early [dict get [analysed busy_to 7.15e-6] time]
    set late [dict get [analysed busy_to 7.4e-6] time]
    list [near $early 6.1e-6 2e-9] [near $late 6.1e-6 2e-9]
} -result {1 1}

test line-headroom-swapped {the headroom is the least over the reset holds, in either order} -body {
    list [near [dict get [analysed] headroom] 0.9 1e-9] [near [dict get [analysed col_low 1] headroom] 0.9 1e-9]
} -result {1 1}

test line-slot-twice {a network that holds the second reset slot twice and never the first is 25 mV off} -body {
    set result [analysed offset 0 cms [expr {0.45 - 0.61}]]
    list [near [dict get $result expected] -0.185 1e-6] [near [dict get $result error] 25e-3 1e-6] \
        [dict get $result complete]
} -result {1 1 0}

test line-sign {an offset of the other sign gives the same error size} -body {
    near [dict get [analysed offset -1e-3] error] 1e-3 1e-6
} -result 1

test line-cms-error {a 3 mV CMS error leaves the line incomplete, with no time} -body {
    set result [analysed offset 3e-3]
    list [dict get $result complete] [near [dict get $result error] 3e-3 1e-6]
} -result {0 1}

test line-adc-slow {an ADC load still moving at the strobe leaves the line incomplete} -body {
    set result [analysed adc_tau 1e-6]
    list [dict get $result complete] [expr {abs([dict get $result adc_error]) > 0.2e-3}]
} -result {0 1}

# The load leaves the 0.2 mV band for the last time 341.5 ns after the
# subtraction at 6.04 us, 5.3816 us after busy rises; one that settles from
# below must not count as settled at the subtraction.
test line-adc-settled {the ADC load settles at the same time from above and from below} -body {
    set above [dict get [analysed adc_step 0.185] settled]
    set below [dict get [analysed adc_step -0.185] settled]
    list [near $above 5.3816e-6 2e-9] [near $below 5.3816e-6 2e-9]
} -result {1 1}

test line-column {the column step is reset minus signal, read ahead of the planned holds} -body {
    list [near [dict get [analysed] column] 0.1 1e-6] [near [dict get [analysed col_drop 0.012] column] 0.112 1e-6]
} -result {1 1}

test line-mode {each line carries its order and gain} -body {
    set result [analysed]
    list [dict get $result order] [dict get $result gain]
} -result {2 16}

# -----------------------------------------------------------------------------
# Error paths
# -----------------------------------------------------------------------------

test line-dead-amplifier {an amplifier output at its floor reads no line, though reset and signal agree} -body {
    analysed levels {0.0002 0.0002 0.0002 0.0002 0.0002} cms 0.0 offset 0.0
} -returnCodes error -match glob -result {o2g16: the amplifier output reads 0.000 V at a planned hold, outside 0.20 to 0.93 V}

test line-railed-amplifier {an amplifier output stuck high fails as well} -body {
    analysed levels {0.40 0.45 0.62 1.05 0.58}
} -returnCodes error -match glob -result {*reads 1.050 V at a planned hold, outside 0.20 to 0.93 V}

test line-range-supply {the ceiling follows the core supply: 1.05 V reads at 1.32 V} -body {
    set line::vdd 1.32
    set result [analysed levels {0.40 0.45 0.62 1.05 0.58}]
    set line::vdd 1.08
    dict exists $result expected
} -result 1

test line-missing-sample {a missing hold fails} -body {
    analysed holds 3
} -returnCodes error -result {o2g16: 3 sampling instants, not 4}

test line-extra-sample {an extra hold fails} -body {
    analysed holds 5
} -returnCodes error -result {o2g16: 5 sampling instants, not 4}

test line-plan-outside {planned holds outside the line fail} -body {
    line::analyse [line_table] [measure::deck_params ".param cycle = 20n\n.param zero2 = 3.02u"] $::modes
} -returnCodes error -result {o2g16: the planned holds do not lie between the line's start and strobe}

test line-plan-param {a deck without the line's first cycle fails} -body {
    line::analyse [line_table] [measure::deck_params ".param cycle = 20n"] $::modes
} -returnCodes error -result {the deck has no .param zero2}

test line-no-strobe {a line start without a strobe fails} -body {
    line::analyse [line_table strobe 9e-6] $::params $::modes
} -returnCodes error -result {1 line starts and 0 strobes, not 1 of each}

test line-strobe-first {a strobe before its line's start fails} -body {
    line::analyse [line_table busy_from 7.15e-6 busy_to 7.3e-6] $::params $::modes
} -returnCodes error -match glob -result {o2g16: strobe at * before the line starts at *}

test line-no-column {a table without the column line fails} -body {
    line::analyse [dict remove [line_table] v(col)] $::params $::modes
} -returnCodes error -match glob -result {no column v(col) in the table*}

test line-modes {more lines asked for than the table holds fails} -body {
    line::analyse [line_table] $::params {{o2g16 2 16 zero2} {o4g16 4 16 zero2}}
} -returnCodes error -result {1 line starts and 1 strobes, not 2 of each}

# -----------------------------------------------------------------------------
# Report and power
# -----------------------------------------------------------------------------

test line-cms-error-report {an incomplete line prints why and no time} -body {
    line::report [line::analyse [line_table offset 3e-3] $::params $::modes]
} -match glob -output "*line o2g16 not complete at the strobe: CMS error 3.000 mV*"

test line-complete-report {a complete line prints its time in us} -body {
    line::report [line::analyse [line_table] $::params $::modes]
} -match regexp -output {time_o2g16_us = 6\.10\d*\n}

proc result {label headroom} {
    dict create label $label error 0.5e-3 expected -0.2 adc_error 0.0 settled 5e-6 \
        complete 1 time 6e-6 headroom $headroom buffer_gain 0.99
}

test report-headroom {the least headroom over the lines is printed, in either order} -body {
    line::report [list [result a 0.7] [result b 1.2]]
    line::report [list [result a 1.2] [result b 0.7]]
} -match glob -output "*col_headroom_v = 0.7\n*col_headroom_v = 0.7\n"

test power-read {the power line of the log is read} -body {
    line::power "No. of Data Rows : 13393\npower_mw = 0.397064\nDone"
} -result 0.397064

test power-missing {a log with no power line fails} -body {
    line::power "No. of Data Rows : 13393\npvdd = 1.2e-4"
} -returnCodes error -result {the order-8 part printed no power}

test power-garbled {a power that is no finite number fails} -body {
    list [catch {line::power "power_mw = nan"}] [catch {line::power "power_mw = inf"}] \
        [catch {line::power "power_mw = 0.39x"}]
} -result {1 1 1}

test supply-power-read {both supplies are read, core first} -body {
    line::supply_power "power_mw = 0.43\npower_vddh_mw = 0.25\npower_vdd_mw = 0.18\n"
} -result {0.18 0.25}

test supply-power-missing {a log without the pixel rail's power fails} -body {
    line::supply_power "power_mw = 0.43\npower_vdd_mw = 0.18\n"
} -returnCodes error -result {the order-8 part printed no power_vddh_mw}

test supply-power-garbled {a supply power that is no number fails} -body {
    line::supply_power "power_vdd_mw = nan\npower_vddh_mw = 0.25\n"
} -returnCodes error -result {the order-8 part printed no power_vdd_mw}

# -----------------------------------------------------------------------------
# Dark lines and chain gain
# -----------------------------------------------------------------------------

# The lit line reads -185 mV over a column step 12 mV larger than its dark
# line's, which reads +1 mV: a chain gain of 186 / 12 = 15.5, 3.125 % under
# 16. The dark line is -1 mV / 16 = -62.5 uV at the column input.
proc lit {args} {
    lindex [line::analyse [line_table offset 0 col_drop 0.012 {*}$args] $::params $::modes] 0
}

proc dark {args} {
    lindex [line::analyse [line_table offset 0 cms 0.001 levels {0.45 0.45 0.45 0.45 0.45} {*}$args] \
        $::params {{dark_o2g16 2 16 zero2}}] 0
}

test gain-known {chain gain of a known pair} -body {
    near [line::chain_gain [lit] [dark]] 15.5 1e-6
} -result 1

test gain-sign {a chain that does not invert reads a negative gain, as does a column step of the other sign} -body {
    list [near [line::chain_gain [lit cms 0.187] [dark]] -15.5 1e-6] \
        [near [line::chain_gain [lit col_drop -0.012] [dark]] -15.5 1e-6]
} -result {1 1}

test gain-no-step {a lit line that moves the column no more than its dark line fails} -body {
    line::chain_gain [lit col_drop 0.0] [dark]
} -returnCodes error -result {o2g16: column step of 0.000 mV over its dark line, too small for a gain}

test gain-modes {a dark line of another gain fails} -body {
    set other [dark]
    dict set other gain 64
    line::chain_gain [lit] $other
} -returnCodes error -result {o2g16 and dark_o2g16 differ in gain}

test gain-report {the chain gain prints beside the nominal gain and its gap} -body {
    line::report_gain [list [dark] [lit]] {o2g16}
} -match regexp -output {^gain_o2g16 = 15\.5\ngain_nominal_o2g16 = 16\ngain_gap_o2g16_pct = -3\.125\d*\n$}

test gain-report-missing {a mode without its dark line fails} -body {
    line::report_gain [list [lit]] {o2g16}
} -returnCodes error -result {no line dark_o2g16 for the chain gain}

test dark-report {only the dark lines print, each divided by its nominal gain} -body {
    set high [dark]
    dict set high gain 64
    dict set high label dark_o8g64
    set first [dark]
    dict set first label first_dark_o2g16
    line::report_dark [list [lit] $first [dark] $high]
} -output "dark_o2g16_uv = -62.5\ndark_o8g64_uv = -15.625\n"

test dark-report-none {results without a dark line fail} -body {
    line::report_dark [list [lit]]
} -returnCodes error -result {no dark line among o2g16}

test line-parts-missing {a part whose table is missing fails with the part's name} -body {
    set folder [makeDirectory parts_none]
    set deck [makeFile ".param cycle = 20n\n" parts_deck.sp $folder]
    line::analyse_parts [dict create line_x $deck] $folder {line_x {{o8g64 8 64 zero}}}
} -returnCodes error -match glob -result {line_x: *}

cleanupTests
