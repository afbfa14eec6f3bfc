# =============================================================================
# test_stability.tcl: loop breaks in cell copies and loop gain margins
# =============================================================================

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl measure.tcl]
source [file join $here .. tcl stability.tcl]

set channel [open [file join $here cases stability_cells.spice] r]
set cells [read $channel]
close $channel

# -----------------------------------------------------------------------------
# Synthetic loop gains
# -----------------------------------------------------------------------------

# A0 / ((1 + s/p1)(1 + s/p2)(1 + s/p3)) on a log grid, p3 = "" for two poles
proc poles {a0 p1 p2 {p3 ""} {sign 1.0}} {
    set frequencies {}
    set reals {}
    set imaginaries {}
    for {set k 0} {$k <= 400} {incr k} {
        set f [expr {10.0 ** (1.0 + $k * 0.02)}]
        set re [expr {$sign * $a0}]
        set im 0.0
        foreach p [list $p1 $p2 $p3] {
            if {$p eq ""} {
                continue
            }
            # divide by (1 + j f/p)
            set d [expr {1.0 + ($f / $p) ** 2}]
            set x [expr {($re + $im * $f / $p) / $d}]
            set y [expr {($im - $re * $f / $p) / $d}]
            set re $x
            set im $y
        }
        lappend frequencies $f
        lappend reals $re
        lappend imaginaries $im
    }
    return [list $frequencies $reals $imaginaries]
}

# Crossover and margin of the same loop, solved directly
proc exact {a0 p1 p2} {
    set low 1.0
    set high 1e12
    for {set i 0} {$i < 200} {incr i} {
        set f [expr {sqrt($low * $high)}]
        set m [expr {$a0 / sqrt((1 + ($f / $p1) ** 2) * (1 + ($f / $p2) ** 2))}]
        if {$m > 1.0} {
            set low $f
        } else {
            set high $f
        }
    }
    set pm [expr {180.0 - (atan($f / $p1) + atan($f / $p2)) * 180.0 / acos(-1)}]
    return [list $f $pm]
}

# -----------------------------------------------------------------------------
# Margins
# -----------------------------------------------------------------------------

test margin-two-pole {crossover and margin of a two-pole loop} -body {
    lassign [exact 1000.0 1e3 1e6] fc pm
    set margin [stability::margin {*}[poles 1000.0 1e3 1e6]]
    list [expr {abs([dict get $margin crossover] / $fc - 1.0) < 0.005}] \
        [expr {abs([dict get $margin pm] - $pm) < 0.2}] [format %.0f $pm]
} -result {1 1 52}

test margin-second-pole {a second pole moved a decade lower leaves far less margin} -body {
    set wide [stability::margin {*}[poles 1000.0 1e3 1e7]]
    set narrow [stability::margin {*}[poles 1000.0 1e3 1e6]]
    list [format %.0f [dict get $wide pm]] [format %.0f [dict get $narrow pm]]
} -result {84 52}

test margin-unstable {a three-pole loop past -180 deg gives a negative margin} -body {
    set margin [stability::margin {*}[poles 1e4 1e3 1e5 2e5]]
    expr {[dict get $margin pm] < -10.0}
} -result 1

test margin-sign {a loop gain read with the wrong sign fails} -body {
    stability::margin {*}[poles 1000.0 1e3 1e6 "" -1.0]
} -returnCodes error -match glob -result {*not positive*}

test margin-below-unity {a loop gain below unity at the start fails} -body {
    stability::margin {*}[poles 0.5 1e3 1e6]
} -returnCodes error -match glob -result {*not above unity*}

test margin-no-crossing {a loop gain that never falls to unity fails} -body {
    stability::margin {*}[poles 1e12 1e3 1e14]
} -returnCodes error -match glob -result {*does not fall to unity*}

test margin-lengths {unequal lists fail} -body {
    lassign [poles 1000.0 1e3 1e6] f re im
    stability::margin $f [lrange $re 1 end] $im
} -returnCodes error -match glob -result {*at least three points*}

test margin-order {frequencies out of order fail} -body {
    lassign [poles 1000.0 1e3 1e6] f re im
    stability::margin [lreplace $f 5 5 1.0] $re $im
} -returnCodes error -match glob -result {*not rising*}

# Points given as magnitude and phase in degrees
proc polar {points} {
    set frequencies {}
    set reals {}
    set imaginaries {}
    foreach {f magnitude phase} $points {
        lappend frequencies $f
        lappend reals [expr {$magnitude * cos($phase * acos(-1) / 180.0)}]
        lappend imaginaries [expr {$magnitude * sin($phase * acos(-1) / 180.0)}]
    }
    return [list $frequencies $reals $imaginaries]
}

test margin-worst-crossing-last {of three crossings the last, with least margin, is taken} -body {
    set margin [stability::margin {*}[polar {10 10 0  100 0.5 -10  1000 2 -120  10000 0.5 -150}]]
    list [format %.1f [dict get $margin pm]] [format %.0f [dict get $margin crossover]]
} -result {45.0 3162}

test margin-worst-crossing-first {of three crossings the first, with least margin, is taken} -body {
    set margin [stability::margin {*}[polar {10 10 0  100 0.5 -150  1000 2 -60  10000 0.5 -80}]]
    list [format %.1f [dict get $margin pm]] [format %.1f [dict get $margin crossover]]
} -result {64.7 58.7}

test least-both-orders {the least value is found in either order} -body {
    list [stability::least {a 72.0 b 5.0 c 80.0}] [stability::least {c 80.0 b 5.0 a 72.0}] \
        [stability::least {b 5.0 a 72.0}]
} -result {{b 5.0} {b 5.0} {b 5.0}}

test least-empty {no values fail} -body {
    stability::least {}
} -returnCodes error -match glob -result {no values*}

# -----------------------------------------------------------------------------
# Netlist and loop break
# -----------------------------------------------------------------------------

test cards-continuation {continuation lines are joined and comments dropped} -body {
    set cards [stability::cards $cells]
    list [llength $cards] [lindex $cards 2]
} -result {15 {XM2 g2 INN tail VDD sg13_lv_pmos w=4u l=1u ng=1 m=1}}

test find-by-gate {the one device with its gate on a net is found} -body {
    set body [stability::subckt [stability::cards $cells] amp]
    dict get [stability::mos [lindex $body [stability::find_driven $body g2]]] name
} -result XM5

test find-by-gate-and-drain {a drain net picks one of several gates} -body {
    set body [stability::subckt [stability::cards $cells] amp]
    list [dict get [stability::mos [lindex $body [stability::find_driven $body bias OUT]]] name] \
        [dict get [stability::mos [lindex $body [stability::find_driven $body BIAS tail]]] name]
} -result {XM6 XM7}

test find-several {several devices on one gate net that are no fingers of one device fail} -body {
    set body [stability::subckt [stability::cards $cells] amp]
    stability::find_driven $body bias
} -returnCodes error -result {2 MOS with their gate on bias are not fingers of one device: XM6, XM7}

test find-fingers {extracted fingers of one device, drain and source in either order, are all found} -body {
    set body [stability::subckt [stability::cards ".subckt amp OUT g2 VSS\nX1 OUT g2 VSS VSS sg13_lv_nmos w=4u l=0.5u\nX2 VSS g2 OUT VSS sg13_lv_nmos w=4u l=0.5u\n.ends"] amp]
    stability::find_driven $body g2
} -result {1 2}

test find-fingers-unlike {cards on one gate net with other lengths are no fingers of one device} -body {
    set body [stability::subckt [stability::cards ".subckt amp OUT g2 VSS\nX1 OUT g2 VSS VSS sg13_lv_nmos w=4u l=0.5u\nX2 VSS g2 OUT VSS sg13_lv_nmos w=4u l=1u\n.ends"] amp]
    stability::find_driven $body g2
} -returnCodes error -result {2 MOS with their gate on g2 are not fingers of one device: X1, X2}

test cut-copy-fingers {every finger is cut, each replica keeps its own drain and source order} -body {
    set copy [stability::cards [stability::cut_copy ".subckt amp OUT g2 VSS\nX1 OUT g2 VSS VSS sg13_lv_nmos w=4u l=0.5u\nX2 VSS g2 OUT VSS sg13_lv_nmos w=4u l=0.5u\n.ends" amp amp_cut g2]]
    lrange $copy 1 4
} -result {{X1 OUT loop_cut VSS VSS sg13_lv_nmos w=4u l=0.5u} {X1_replica loop_drain g2 loop_source loop_bulk sg13_lv_nmos w=4u l=0.5u} {X2 VSS loop_cut OUT VSS sg13_lv_nmos w=4u l=0.5u} {X2_replica loop_source g2 loop_drain loop_bulk sg13_lv_nmos w=4u l=0.5u}}

test find-none {no device on the gate net fails} -body {
    set body [stability::subckt [stability::cards $cells] amp]
    stability::find_driven $body OUT
} -returnCodes error -result {no MOS with its gate on OUT}

test find-extracted {an extracted card with an M name and a continued line is found} -body {
    set body [stability::subckt [stability::cards ".subckt amp OUT g2 VSS\nM0 OUT g2 VSS VSS\n+ sg13_lv_nmos w=8u l=0.5u\nC0 g2 OUT 1f\n.ends"] amp]
    list [dict get [stability::mos [lindex $body [stability::find_driven $body G2]]] name] \
        [catch {stability::find_driven $body OUT}]
} -result {M0 1}

test subckt-missing {a cell not in the netlist fails} -body {
    stability::subckt [stability::cards $cells] bias_tree
} -returnCodes error -result {no subcircuit bias_tree in the netlist}

test subckt-unclosed {a cell with no .ends fails} -body {
    stability::subckt [stability::cards ".subckt amp a b\nXM1 a b 0 0 sg13_lv_nmos w=1u l=1u"] amp
} -returnCodes error -result {subcircuit amp has no .ends}

test cut-copy {the driven gate is cut, a replica on copies of its terminals stays, the break closes the DC loop} -body {
    set copy [stability::cards [stability::cut_copy $cells follower follower_cut OUT]]
    list [lindex $copy 0] [lindex $copy 2] [lindex $copy 3] [lrange $copy 4 end]
} -result {{.subckt follower_cut VDD VSS IN OUT loop_inject loop_cut loop_probe} {XB OUT loop_cut o1 o1 sg13_hv_pmos w=4u l=1u ng=1 m=1} {XB_replica loop_drain OUT loop_source loop_bulk sg13_hv_pmos w=4u l=1u ng=1 m=1} {{Lloop_break OUT loop_cut 1T} {Cloop_break loop_inject loop_cut 1} {Eloop_drain loop_drain 0 OUT 0 1} {Eloop_source loop_source 0 o1 0 1} {Eloop_bulk loop_bulk 0 o1 0 1} {Eloop_probe loop_probe 0 OUT 0 1} {.ends follower_cut}}}

test cut-copy-others {every other card of the cell is kept unchanged} -body {
    set original [stability::subckt [stability::cards $cells] amp]
    set copy [stability::cards [stability::cut_copy $cells amp amp_cut g2]]
    list [llength $copy] [expr {[lrange $copy 1 4] eq [lrange $original 1 4]}] \
        [lindex $copy 5] [lindex $copy 6] [expr {[lrange $copy 7 end-7] eq [lrange $original 6 end-1]}]
} -result {18 1 {XM5 OUT loop_cut VSS VSS sg13_lv_nmos w=8u l=0.5u ng=2 m=1} {XM5_replica loop_drain g2 loop_source loop_bulk sg13_lv_nmos w=8u l=0.5u ng=2 m=1} 1}

test cut-copy-no-net {a gate net missing from the cell fails} -body {
    stability::cut_copy $cells amp amp_cut gbn
} -returnCodes error -result {no net gbn in amp}

test cut-copy-taken {a cell that already has a net named like a loop net fails} -body {
    list [catch {stability::cut_copy ".subckt c a loop_cut\nXM1 a a 0 0 sg13_lv_nmos w=1u l=1u\n.ends" c c_cut a} one] $one \
        [catch {stability::cut_copy ".subckt c a\nXM1 loop_drain a 0 0 sg13_lv_nmos w=1u l=1u\n.ends" c c_cut a} two] $two
} -result {1 {c already has a net loop_cut} 1 {c already has a net loop_drain}}

test cut-copy-limiter {a limiter cut at OUT loses only its follower's gate; sink and Miller capacitor stay on OUT} -body {
    set channel [open [file join $here cases stability_clamp.spice] r]
    set limiter [read $channel]
    close $channel
    set copy [stability::cards [stability::cut_copy $limiter limiter limiter_cut OUT]]
    list [lindex $copy 0] [lrange $copy 1 2] [lrange $copy 9 10] [lrange $copy 12 end]
} -result {{.subckt limiter_cut OUT REF VDD VSS loop_inject loop_cut loop_probe} {{XMF VDD loop_cut sa VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=1} {XMF_replica loop_drain OUT loop_source loop_bulk sg13_lv_nmos w=2u l=0.5u ng=1 m=1}} {{XMK OUT G VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 m=1} {XCC G OUT cap_cmim w=4u l=4u m=1}} {{Lloop_break OUT loop_cut 1T} {Cloop_break loop_inject loop_cut 1} {Eloop_drain loop_drain 0 VDD 0 1} {Eloop_source loop_source 0 sa 0 1} {Eloop_bulk loop_bulk 0 VSS 0 1} {Eloop_probe loop_probe 0 OUT 0 1} {.ends limiter_cut}}}

# -----------------------------------------------------------------------------
# Kicks
# -----------------------------------------------------------------------------

# A reference at 0.4 V kicked by height at edge, recovering with tau
proc recovery {edge height tau} {
    set times {}
    set values {}
    for {set k 0} {$k <= 1000} {incr k} {
        set t [expr {$k * 1e-9}]
        lappend times $t
        if {$t < $edge} {
            lappend values 0.4
        } else {
            lappend values [expr {0.4 + $height * exp(-($t - $edge) / $tau)}]
        }
    }
    return [dict create time $times v(ref) $values _scale time]
}

test kick-rise {a kick up recovering with 50 ns leaves e^-4 of it after 200 ns} -body {
    format %.3f [expr {1e3 * [stability::kick_error [recovery 300e-9 0.1 50e-9] v(ref) 300e-9 200e-9]}]
} -result 1.832

test kick-fall {a kick down keeps its sign} -body {
    format %.3f [expr {1e3 * [stability::kick_error [recovery 300e-9 -0.1 100e-9] v(ref) 300e-9 200e-9]}]
} -result -13.534

test kick-level {the error is taken from the level ahead of the edge, not from zero} -body {
    set table [recovery 300e-9 0.1 50e-9]
    dict set table v(ref) [lmap value [dict get $table v(ref)] {expr {$value + 0.3}}]
    format %.3f [expr {1e3 * [stability::kick_error $table v(ref) 300e-9 200e-9]}]
} -result 1.832

test kick-missing {a reference missing from the table fails} -body {
    stability::kick_error [recovery 300e-9 0.1 50e-9] v(vcm) 300e-9 200e-9
} -returnCodes error -match glob -result {no column v(vcm)*}

test kick-window {a reading past the end of the table fails} -body {
    stability::kick_error [recovery 300e-9 0.1 50e-9] v(ref) 900e-9 200e-9
} -returnCodes error -match glob -result {*outside the table*}

cleanupTests
