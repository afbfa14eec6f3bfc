# =============================================================================
# test_seq.tcl: line plan and judge of the sequencer bench
# =============================================================================

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
source [file join $here .. tcl measure.tcl]
source [file join $here .. tcl cms.tcl]
source [file join $here .. tcl seq.tcl]

# -----------------------------------------------------------------------------
# Sharing tree and plan
# -----------------------------------------------------------------------------

test tree-order8 {order 8 fills C1 C2 C2 C3 C2 C3 C3 C4 and shares from the top down} -body {
    seq::tree 8
} -result {{1 {}} {2 {{1 2}}} {2 {}} {3 {{2 3} {1 2}}} {2 {}} {3 {{2 3}}} {3 {}} {4 {{3 4} {2 3} {1 2}}}}

test tree-order2 {order 2 fills C1 and C2 and shares them once} -body {
    seq::tree 2
} -result {{1 {}} {2 {{1 2}}}}

test tree-order3 {an order that is no power of two fails} -body {
    seq::tree 3
} -returnCodes error -match glob -result {*not 2, 4 or 8}

# Windows of an order-2 gain-16 line in cycles, typed from the line timing:
# setup 90, slots of 25 with the holder open at 13, transfer 60, subtraction
# 15, buffer 40, and 15 idle cycles before the next line
set o2g16 {
    s0     {{90 104} {115 129} {200 214} {225 239}}
    s1     {{90 103} {131 133}}
    s2     {{115 128} {131 133} {225 238} {241 243}}
    s3     {}
    s4     {}
    s5     {{200 213} {241 243}}
    s6     {{252 320}}
    s7     {{2 250}}
    s8     {}
    clamp  {{90 130}}
    sample {{265 305}}
    busy   {{0 305}}
}

test plan-o2g16 {every window of an order-2 gain-16 line} -body {
    set plan [dict get [seq::plan 2 16 320] windows]
    set wrong {}
    dict for {name windows} $o2g16 {
        if {[dict get $plan $name] ne $windows} {
            lappend wrong $name
        }
    }
    set wrong
} -result {}

test plan-o8g64-c4 {C4 takes the last slot of each phase and shares it with C3} -body {
    dict get [seq::plan 8 64 1400] windows s4
} -result {{606 662} {665 667} {1230 1286} {1289 1291}}

test plan-o8g64-length {an order-8 gain-64 line is 1358 cycles, the strobe its last 40} -body {
    set plan [seq::plan 8 64 1400]
    list [dict get $plan length] [dict get $plan windows sample] [llength [dict get $plan windows s0]]
} -result {1358 {{1318 1358}} 16}

test plan-o8g64-clamp {the clamp holds from the first reset slot to a cycle after the last reset track} -body {
    dict get [seq::plan 8 64 1400] windows clamp
} -result {{130 664}}

test plan-o4g16-clamp {the clamp window at order 4 and gain 16} -body {
    dict get [seq::plan 4 16 420] windows clamp
} -result {{90 180}}

test plan-clamp-covers {at every line of the bench the clamp covers each reset hold and track and ends before the transfer} -body {
    set wrong {}
    foreach line $seq::lines {
        lassign $line order gain
        set plan [seq::plan $order $gain 2000]
        set clamp [dict get $plan windows clamp]
        lassign [lindex $clamp 0] begin end
        set resets [lsearch -all -inline -index 0 [dict get $plan slots] reset]
        set starts [lmap slot $resets {lindex $slot 2}]

        # reset holds and tracks start on a reset slot start
        set holds {}
        foreach name {s0 s1 s2 s3 s4} {
            foreach window [dict get $plan windows $name] {
                if {[lindex $window 0] in $starts} {
                    lappend holds $window
                }
            }
        }
        if {[llength $clamp] != 1 || [llength $holds] != 2 * $order || $begin != [lindex $starts 0]} {
            lappend wrong "o${order}g$gain: clamp $clamp over [llength $holds] holds"
            continue
        }
        foreach hold $holds {
            if {[lindex $hold 1] >= $end} {
                lappend wrong "o${order}g$gain: hold $hold outlasts the clamp $clamp"
            }
        }
        if {$end >= [lindex $resets end 3]} {
            lappend wrong "o${order}g$gain: clamp $clamp reaches the transfer"
        }
    }
    set wrong
} -result {}

test plan-short-span {a span shorter than the line fails} -body {
    seq::plan 2 16 300
} -returnCodes error -match glob -result {*shorter than the 305-cycle line}

test plan-gain {a gain the plan does not know fails} -body {
    seq::plan 2 32 400
} -returnCodes error -match glob -result {*no gain 32}

# -----------------------------------------------------------------------------
# Windows seen and compared
# -----------------------------------------------------------------------------

test seen-known {high windows in cycles from zero, cut to the span} -body {
    seq::seen {{0 1} {100 0} {140 1} {180 0} {240 1} {300 0}} 100 20 8
} -result {{{2 4} {7 8}} 0}

test seen-unknown {an x inside the span is reported} -body {
    lindex [seq::seen {{0 0} {140 x} {160 0}} 100 20 8] 1
} -result 1

test seen-before {an x before the span is not} -body {
    lindex [seq::seen {{0 x} {60 0} {140 1}} 100 20 8] 1
} -result 0

test seen-off-grid {an edge off the clock grid keeps its fraction} -body {
    lindex [seq::seen {{0 0} {150 1} {170 0}} 100 20 8] 0
} -result {{2.5 3.5}}

test compare-equal {equal windows, as integers and as reals, give no message} -body {
    seq::compare o2g16 s1 {{90.0 103} {131 133}} {{90 103} {131 133}}
} -result {}

test compare-late {a late second window is named with both its edges} -body {
    seq::compare o2g16 s2 {{115 128} {132 134}} {{115 128} {131 133}}
} -match glob -result {o2g16 s2: 2 high windows where the plan has 2; window 2 is 132 to 134 where the plan has 131 to 133*}

test compare-missing {a missing window is named} -body {
    seq::compare o2g16 s5 {{200 213}} {{200 213} {241 243}}
} -match glob -result {*1 high windows where the plan has 2; window 2 is no window*}

# -----------------------------------------------------------------------------
# Break-before-make
# -----------------------------------------------------------------------------

proc switches {args} {
    set windows [dict create]
    foreach name {s0 s1 s2 s3 s4 s5 s6 s7 s8} {
        dict set windows $name {}
    }
    foreach {name begin end} $args {
        dict lappend windows $name [list $begin $end line 0]
    }
    return $windows
}

test handover-gap {one cycle between the output reset and the subtraction passes} -body {
    seq::handovers [switches s7 2 100 s6 101 200]
} -result {}

test handover-none {the subtraction closing as the output reset opens fails} -body {
    seq::handovers [switches s7 2 100 s6 100 200]
} -result {{line: s6 closes at cycle 100, 0 cycles after s7 opens (both on c5)}}

test handover-overlap {a holder closing before the track opens fails with a negative gap} -body {
    seq::handovers [switches s0 0 57 s2 50 70]
} -result {{line: s2 closes at cycle 50, -7 cycles after s0 opens (both on bus)}}

test handover-together {switches that close together or nest are no hand-over} -body {
    seq::handovers [switches s0 0 57 s1 0 56 s7 2 1000 s5 300 356 s1 59 61 s2 59 61]
} -result {}

test handover-holders {two holders handing over the bus with no gap fail} -body {
    seq::handovers [switches s1 0 56 s2 56 100]
} -result {{line: s2 closes at cycle 56, 0 cycles after s1 opens (both on bus)}}

test handover-apart {switches on different nodes are never a hand-over} -body {
    seq::handovers [switches s3 0 56 s6 56 100]
} -result {}

test handover-both {two hand-overs are both reported, whichever comes first} -body {
    list [llength [seq::handovers [switches s7 2 100 s6 100 200 s0 300 357 s3 357 400]]] \
        [llength [seq::handovers [switches s0 2 100 s3 100 200 s7 300 357 s6 357 400]]]
} -result {2 2}

# -----------------------------------------------------------------------------
# Judge on a written log of one order-2 gain-16 line
# -----------------------------------------------------------------------------

# Log of one line at 200 ns on a 20 ns clock. windows as in o2g16; the
# output reset is closed from reset until the line starts.
proc write_log {name windows args} {
    set options [dict merge {output 0.5525 strobes 1 levels {} end 1} $args]
    set path [makeFile {} $name]
    set channel [open $path w]
    set zero 200.0
    set period 20.0
    puts $channel "clock 20.000"
    foreach signal [dict keys $windows] {
        puts $channel "edge $signal [expr {$signal eq "s7" ? 1 : 0}] 0.000"
    }
    puts $channel "line 2 16 $zero"
    set levels [dict get $options levels]
    if {$levels eq ""} {
        set levels {reset 0 0.417 90 115 reset 1 0.485 115 140 signal 0 0.624 200 225 signal 1 0.573 225 250}
    }
    foreach {phase k value begin end} $levels {
        puts $channel [format "level %s %d %.6f %.3f %.3f" $phase $k $value \
            [expr {$zero + $begin * $period}] [expr {$zero + $end * $period}]]
    }
    set events {}
    dict for {signal list} $windows {
        set high [expr {$signal eq "s7"}]
        foreach window $list {
            lassign $window begin end
            if {$high && $begin > 0} {
                lappend events [list 0 $signal 0]
            }
            lappend events [list $begin $signal 1]
            if {$end < 320} {
                lappend events [list $end $signal 0]
            }
            set high 0
        }
    }
    for {set i 0} {$i < [dict get $options strobes]} {incr i} {
        lappend events [list 305 strobe [dict get $options output]]
    }
    foreach event [lsort -real -index 0 $events] {
        lassign $event cycle signal value
        set time [expr {$zero + $cycle * $period}]
        if {$signal eq "strobe"} {
            puts $channel [format "strobe %.3f %.6f 0.700000" $time $value]
        } else {
            puts $channel [format "edge %s %s %.3f" $signal $value $time]
        }
    }
    if {[dict get $options end]} {
        puts $channel [format "end %.3f" [expr {$zero + 320 * $period}]]
    }
    close $channel
    return $path
}

test judge-clean {a line on the plan with the right output has no failure} -body {
    seq::judge [write_log clean.log $o2g16] {{2 16}}
} -result {}

test judge-late-holder {a holder that closes a cycle late fails once, naming it} -body {
    seq::judge [write_log late.log [dict replace $o2g16 s2 {{116 128} {131 133} {225 238} {241 243}}]] {{2 16}}
} -match glob -result {{o2g16 s2: * window 1 is 116 to 128 where the plan has 115 to 128*}}

test judge-swapped-holder {a sample sent to C3 instead of C2 fails on both switches} -body {
    llength [seq::judge [write_log swapped.log [dict replace $o2g16 \
        s2 {{131 133} {225 238} {241 243}} s3 {{115 128}}]] {{2 16}}]
} -result 2

test judge-output-high {an output 0.6 mV high fails} -body {
    seq::judge [write_log high.log $o2g16 output 0.5531] {{2 16}}
} -match glob -result {{o2g16: output 0.5531 V at the strobe where the levels give 0.5525 V (0.60 mV off)}}

test judge-output-low {an output 0.6 mV low fails} -body {
    llength [seq::judge [write_log low.log $o2g16 output 0.5519] {{2 16}}]
} -result 1

test judge-output-near {an output 0.4 mV off either way passes} -body {
    list [seq::judge [write_log near_high.log $o2g16 output 0.5529] {{2 16}}] \
        [seq::judge [write_log near_low.log $o2g16 output 0.5521] {{2 16}}]
} -result {{} {}}

test judge-output-sign {the expected output is VCM plus reset mean minus signal mean, not the reverse} -body {
    llength [seq::judge [write_log reversed.log $o2g16 output 0.8475] {{2 16}}]
} -result 1

test judge-subtraction-early {the subtraction closing as the output reset opens fails twice} -body {
    seq::judge [write_log early.log [dict replace $o2g16 s6 {{250 320}}]] {{2 16}}
} -match glob -result {{o2g16 s6: *} {o2g16: s6 closes at cycle 250, 0 cycles after s7 opens (both on c5)}}

test judge-no-strobe {a line without a strobe fails} -body {
    seq::judge [write_log no_strobe.log $o2g16 strobes 0] {{2 16}}
} -result {{o2g16: 0 strobes, so the output is not judged}}

test judge-missing-line {a log without every required line fails} -body {
    seq::judge [write_log one.log $o2g16]
} -returnCodes error -match glob -result {*holds the lines {{2 16}}, not*}

test judge-levels-off-plan {levels applied off the planned slots fail} -body {
    seq::judge [write_log off.log $o2g16 levels \
        {reset 0 0.417 91 116 reset 1 0.485 116 140 signal 0 0.624 200 225 signal 1 0.573 225 250}] {{2 16}}
} -returnCodes error -match glob -result {*level reset 0 applied from cycle 91 to 116, where the plan has reset slot 0 from 90 to 115}

test judge-levels-close {levels too close for a slip to show fail} -body {
    seq::judge [write_log close.log $o2g16 levels \
        {reset 0 0.417 90 115 reset 1 0.420 115 140 signal 0 0.624 200 225 signal 1 0.573 225 250}] {{2 16}}
} -returnCodes error -match glob -result {*levels 0.4170 and 0.4200 V lie too close*}

# -----------------------------------------------------------------------------
# Judge on the case logs of one order-2 gain-16 line
# -----------------------------------------------------------------------------

# A case log with rows replaced, written to the test folder
proc case_variant {name case rows} {
    set channel [open [file join $::cases $case] r]
    set text [read $channel]
    close $channel
    return [makeFile [string trimright [string map $rows $text] "\n"] $name]
}

test case-planned {the planned line, clamp included, has no failure} -body {
    seq::judge [file join $cases seq_o2g16.log] {{2 16}}
} -result {}

test case-s8-closed {the transparent switch closed during the transfer fails, naming s8} -body {
    seq::judge [file join $cases seq_s8_closed.log] {{2 16}}
} -result {{o2g16 s8: 1 high windows where the plan has 0; window 1 is 160 to 190 where the plan has no window (cycles from the line start)}}

test case-clamp-early {the clamp released 10 cycles before the last reset hold ends fails} -body {
    seq::judge [file join $cases seq_clamp_early.log] {{2 16}}
} -result {{o2g16 clamp: 1 high windows where the plan has 1; window 1 is 90 to 118 where the plan has 90 to 130 (cycles from the line start)}}

test case-clamp-late {the clamp released one cycle late, with the first share, fails} -body {
    seq::judge [case_variant clamp_late.log seq_o2g16.log \
        {"edge clamp 0 2800.000\nedge s1 1 2820.000\n" "edge s1 1 2820.000\nedge clamp 0 2820.000\n"}] {{2 16}}
} -match glob -result {{o2g16 clamp: * window 1 is 90 to 131 where the plan has 90 to 130*}}

test case-clamp-unknown {a clamp that is x during the line fails} -body {
    seq::judge [case_variant clamp_x.log seq_o2g16.log {"edge clamp 1 2000" "edge clamp x 2000"}] {{2 16}}
} -match glob -result {{o2g16 clamp: x or z during the line} {o2g16 clamp: 0 high windows where the plan has 1*}}

test case-clamp-missing {a log without the clamp column fails} -body {
    seq::judge [case_variant clamp_missing.log seq_o2g16.log \
        {"edge clamp 0 0.000\n" "" "edge clamp 1 2000.000\n" "" "edge clamp 0 2800.000\n" ""}] {{2 16}}
} -returnCodes error -match glob -result {*has no edge of clamp}

test case-clamp-garbled {a clamp row without its time fails} -body {
    seq::judge [case_variant clamp_garbled.log seq_o2g16.log {"edge clamp 1 2000.000" "edge clamp 1"}] {{2 16}}
} -returnCodes error -match glob -result {*is not understood: 'edge clamp 1'}

# -----------------------------------------------------------------------------
# Missing and garbled logs
# -----------------------------------------------------------------------------

test log-missing {a missing log fails} -body {
    seq::read_log [file join [temporaryDirectory] no_such.log]
} -returnCodes error -match glob -result {no log at *}

test log-cut {a log without its end record fails} -body {
    seq::read_log [write_log cut.log $o2g16 end 0]
} -returnCodes error -match glob -result {*no end record*}

test log-garbled {a line that is no record fails} -body {
    set path [write_log garbled.log $o2g16 end 0]
    set channel [open $path a]
    puts $channel "edge s3 1"
    puts $channel "end 6600.000"
    close $channel
    seq::read_log $path
} -returnCodes error -match glob -result {*is not understood: 'edge s3 1'}

test log-after-end {a record after the end fails} -body {
    set path [write_log late_record.log $o2g16]
    set channel [open $path a]
    puts $channel "edge s3 1 7000.000"
    close $channel
    seq::read_log $path
} -returnCodes error -match glob -result {*follows the end record}

test log-number {a value that is no number fails} -body {
    set path [makeFile "clock 20.000\nline 2 16 200.0\nstrobe 6300.000 nan 0.7\nend 6600.000" nan.log]
    seq::read_log $path
} -returnCodes error -match glob -result {*'nan' is not a number}

test log-level-first {a level before any line fails} -body {
    set path [makeFile "clock 20.000\nlevel reset 0 0.417 100 200\nend 6600.000" first.log]
    seq::read_log $path
} -returnCodes error -match glob -result {*comes before any line record}

test log-no-clock {a log without its clock record fails} -body {
    set path [makeFile "line 2 16 200.0\nend 6600.000" no_clock.log]
    seq::read_log $path
} -returnCodes error -match glob -result {*has no clock record}

test log-clock-late {a clock record after the first line fails} -body {
    set path [makeFile "line 2 16 200.0\nclock 20.000\nend 6600.000" clock_late.log]
    seq::read_log $path
} -returnCodes error -match glob -result {*the clock record must come first}

cleanupTests
