# =============================================================================
# test_noise.tcl: CMS-weighted noise from synthetic densities
# =============================================================================

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl measure.tcl]
source [file join $here .. tcl noise.tcl]

# A table of white densities: pixel device 3 uV/rtHz, amplifier device
# 4 uV/rtHz, each with a thermal part column that must not count twice, and
# the clamp's sink, silent unless asked
proc band {name frequencies {pixel 3e-6} {amplifier 4e-6} {clamp 0.0}} {
    set path [makeFile {} $name]
    set channel [open $path w]
    puts $channel "frequency onoise_spectrum onoise_n.xpixel.xm1.nsg13_hv_pmos onoise_n.xpixel.xm1.nsg13_hv_pmos_thermal onoise_n.xdut.xamp.xm3.nsg13_lv_pmos onoise_n.xdut.xclamp.xmk.nsg13_lv_nmos"
    set total [expr {sqrt($pixel ** 2 + $amplifier ** 2 + $clamp ** 2)}]
    foreach f $frequencies {
        puts $channel [format "%.6e %.6e %.6e %.6e %.6e %.6e" $f $total $pixel $pixel $amplifier $clamp]
    }
    close $channel
    return [measure::read_table $path]
}

proc grid {from to count} {
    set points {}
    for {set i 0} {$i < $count} {incr i} {
        lappend points [expr {$from + ($to - $from) * $i / ($count - 1.0)}]
    }
    return $points
}

proc bands {args} {
    list [band low.txt [grid 1 10e3 200] {*}$args] [band middle.txt [grid 10e3 2e6 1991] {*}$args] \
        [band high.txt [grid 2e6 2e9 2000] {*}$args]
}

proc near {value expected relative} {
    expr {abs($value - $expected) <= $relative * abs($expected)}
}

# White noise: the CMS mean square is 2/8 over nearly all of the 2 GHz span
set white [expr {5e-6 * sqrt(0.25 * 2e9)}]

test noise-white {white output noise through order-8 CMS, referred by gain 64} -body {
    set result [noise::referred {*}[bands] 64 300]
    near [dict get $result transistor_uv] [expr {1e6 * $::white / 64}] 0.01
} -result 1

test noise-gain {twice the gain halves the input-referred figure} -body {
    set a [dict get [noise::referred {*}[bands] 64 300] transistor_uv]
    set b [dict get [noise::referred {*}[bands] 128 300] transistor_uv]
    near [expr {$a / $b}] 2.0 1e-9
} -result 1

test noise-blocks {contributions by block, without the part columns} -body {
    set result [noise::referred {*}[bands] 64 300]
    list [near [expr {[dict get $result pixel_uv] / [dict get $result col_amp_uv]}] 0.75 1e-6] \
        [near [dict get $result other_uv] 0 1e-9]
} -result {1 1}

test noise-blocks-swapped {the larger device is the larger contribution either way} -body {
    set result [noise::referred {*}[bands 4e-6 3e-6] 64 300]
    near [expr {[dict get $result pixel_uv] / [dict get $result col_amp_uv]}] [expr {4.0 / 3}] 1e-6
} -result 1

test noise-clamp {the clamp is a block of its own, 2 uV/rtHz through order 8 and gain 64} -body {
    set result [noise::referred {*}[bands 3e-6 4e-6 2e-6] 64 300]
    list [near [dict get $result clamp_uv] [expr {1e6 * 2e-6 * sqrt(0.25 * 2e9) / 64}] 0.01] \
        [near [expr {[dict get $result clamp_uv] / [dict get $result col_amp_uv]}] 0.5 1e-6] \
        [near [dict get $result other_uv] 0 1e-9]
} -result {1 1 1}

test noise-clamp-swapped {a clamp louder than the amplifier is the larger block} -body {
    set result [noise::referred {*}[bands 3e-6 2e-6 4e-6] 64 300]
    near [expr {[dict get $result clamp_uv] / [dict get $result col_amp_uv]}] 2.0 1e-6
} -result 1

test noise-kt-c {four kT/C terms of 1 pF at 300 K, referred by gain 64} -body {
    set result [noise::referred {*}[bands] 64 300]
    near [dict get $result kt_c_uv] [expr {1e6 * sqrt(4 * 1.380649e-23 * 300 / 1e-12) / 64}] 1e-9
} -result 1

test noise-total {the figure adds kT/C in quadrature} -body {
    set result [noise::referred {*}[bands] 64 300]
    near [dict get $result input_uv] [expr {hypot([dict get $result transistor_uv], [dict get $result kt_c_uv])}] 1e-9
} -result 1

test noise-overlap {overlapping bands fail} -body {
    noise::referred [band low.txt [grid 1 20e3 20]] [band middle.txt [grid 10e3 2e6 200]] \
        [band high.txt [grid 2e6 2e9 20]] 64 300
} -returnCodes error -match glob -result {*overlap*}

test noise-gain-bad {a gain of one or less fails} -body {
    noise::referred {*}[bands] 0.9 300
} -returnCodes error -match glob -result {*not an amplifier's}

# -----------------------------------------------------------------------------
# 1/f density: every band must be weighted
# -----------------------------------------------------------------------------

# A 1/f output density of 10 uV/rtHz at 1 Hz, split 0.6 to 0.8 between the
# pixel device and the amplifier device
proc pink {name frequencies} {
    set path [makeFile {} $name]
    set channel [open $path w]
    puts $channel "frequency onoise_spectrum onoise_n.xpixel.xm1.nsg13_hv_pmos onoise_n.xdut.xamp.xm3.nsg13_lv_pmos"
    foreach f $frequencies {
        set density [expr {10e-6 / sqrt($f)}]
        puts $channel [format "%.9e %.9e %.9e %.9e" $f $density [expr {0.6 * $density}] [expr {0.8 * $density}]]
    }
    close $channel
    return [measure::read_table $path]
}

# |H(f)|^2 of the CMS weighting in closed form: the difference of two means
# of M samples at spacing s, their starts T = (M - 1) s + gap apart
proc weight {f {order 8}} {
    set s $noise::spacing
    set T [expr {($order - 1) * $s + $noise::gap}]
    set pi [expr {acos(-1)}]
    set below [expr {$order * sin($pi * $f * $s)}]
    set mean [expr {abs($below) < 1e-12 ? 1.0 : sin($order * $pi * $f * $s) / $below}]
    expr {4.0 * sin($pi * $f * $T) ** 2 * $mean ** 2}
}

# Known answer: the low and middle bands weighted point by point on a grid
# ten times finer than the tables', the high band at the mean weight 2/M
# over the exact integral of 1/f
proc pink_expected {{order 8}} {
    set power 0.0
    foreach {from to count} {1.0 10e3 2000 10e3 2e6 20000} {
        set step [expr {($to - $from) / $count}]
        for {set i 0} {$i < $count} {incr i} {
            set f0 [expr {$from + $i * $step}]
            set f1 [expr {$f0 + $step}]
            set power [expr {$power + 0.5 * $step * (100e-12 / $f0 * [weight $f0 $order] + 100e-12 / $f1 * [weight $f1 $order])}]
        }
    }
    set power [expr {$power + 2.0 / $order * 100e-12 * log(2e9 / 2e6)}]
    expr {1e6 * sqrt($power) / 64}
}

test noise-pink {a 1/f density is weighted in the low and middle bands too} -body {
    set result [noise::referred [pink low.txt [grid 1 10e3 200]] [pink middle.txt [grid 10e3 2e6 1991]] \
        [pink high.txt [grid 2e6 2e9 2000]] 64 300]
    near [dict get $result transistor_uv] [pink_expected] 0.005
} -result 1

test noise-pink-unweighted {left unweighted, the low and middle bands would give 1.76 times more} -body {
    set low [expr {100e-12 * log(2e6)}]
    set high [expr {2.0 / $noise::order * 100e-12 * log(2e9 / 2e6)}]
    set unweighted [expr {1e6 * sqrt($low + $high) / 64}]
    format %.2f [expr {$unweighted / [pink_expected]}]
} -result 1.76

# -----------------------------------------------------------------------------
# Lower orders and plain CDS
# -----------------------------------------------------------------------------

test transfer-closed-form {the weighting matches the closed form at every order} -body {
    set worst 0.0
    foreach order {1 2 4 8} {
        foreach f {1e3 37e3 150e3 338e3 1.1e6 7.3e6} {
            set error [expr {abs([measure::cms_transfer $f $order $noise::spacing $noise::gap] - [weight $f $order])}]
            set worst [expr {max($worst, $error)}]
        }
    }
    expr {$worst < 1e-9}
} -result 1

# With spacing and gap swapped the first peak would sit at 368 kHz and the
# null at 735 kHz.
test transfer-cds-gap {plain CDS peaks at 1/(2 gap) and nulls at 1/gap} -body {
    list [format %.6f [measure::cms_transfer [expr {0.5 / $noise::gap}] 1 $noise::spacing $noise::gap]] \
        [format %.6f [measure::cms_transfer [expr {1.0 / $noise::gap}] 1 $noise::spacing $noise::gap]]
} -result {4.000000 0.000000}

# White density of 1 uV/rtHz from 0 to 20 MHz on a 500 Hz grid, against
# its plain variance sigma^2
proc white_ratio {order} {
    set frequencies {}
    set densities {}
    for {set i 0} {$i <= 40000} {incr i} {
        lappend frequencies [expr {$i * 500.0}]
        lappend densities 1e-6
    }
    set sigma [measure::band_noise $frequencies $densities]
    set rms [measure::cms_noise $frequencies $densities $order $noise::spacing $noise::gap]
    expr {($rms / $sigma) ** 2}
}

test white-cds {plain CDS of white noise gives 2 sigma^2} -body {
    near [white_ratio 1] 2.0 0.01
} -result 1

test white-orders {order N gives 2 sigma^2 / N, so each doubling halves the power} -body {
    lmap order {2 4 8} {near [white_ratio $order] [expr {2.0 / $order}] 0.02}
} -result {1 1 1}

test mean-square {the high-band mean weight is 2/N at every order} -body {
    lmap order {1 2 4 8} {measure::cms_mean_square $order}
} -result {2.0 1.0 0.5 0.25}

test white-referred {the figures at every order against d sqrt(2 B / N), referred by gain 64} -body {
    set result [noise::referred {*}[bands] 64 300]
    set kt_c [dict get $result kt_c_uv]
    lmap {name order} {noise_cds_uv 1 noise_o2_uv 2 noise_o4_uv 4} {
        set transistor [expr {sqrt([dict get $result $name] ** 2 - $kt_c ** 2)}]
        near $transistor [expr {1e6 * 5e-6 * sqrt(2.0 / $order * 2e9) / 64}] 0.01
    }
} -result {1 1 1}

test white-order-8 {the order-8 figure is the same estimate as before} -body {
    set result [noise::referred {*}[bands] 64 300]
    near [dict get $result input_uv] [expr {hypot(1e6 * $::white / 64, [dict get $result kt_c_uv])}] 0.01
} -result 1

test pink-cds {a 1/f density through plain CDS, every band weighted} -body {
    set result [noise::referred [pink low.txt [grid 1 10e3 200]] [pink middle.txt [grid 10e3 2e6 1991]] \
        [pink high.txt [grid 2e6 2e9 2000]] 64 300]
    set transistor [expr {sqrt([dict get $result noise_cds_uv] ** 2 - [dict get $result kt_c_uv] ** 2)}]
    near $transistor [pink_expected 1] 0.005
} -result 1

test order-wrong {an order the network cannot average is rejected} -body {
    lmap order {0 3 16} {
        list [catch {measure::cms_transfer 1e3 $order 1e-6 1e-6} message] $message
    }
} -result {{1 {CMS order 0 is not 1, 2, 4 or 8}} {1 {CMS order 3 is not 1, 2, 4 or 8}} {1 {CMS order 16 is not 1, 2, 4 or 8}}}

test order-wrong-mean {the high-band mean rejects a wrong order too} -body {
    measure::cms_mean_square 6
} -returnCodes error -result {CMS order 6 is not 1, 2, 4 or 8}

set cases [file join $here cases]

test device-table {spaced part names are joined, part columns dropped and the 1/f parts kept in one column a device} -body {
    set folder [makeDirectory noise_raw]
    file copy -force [file join $cases noise_raw.txt] $folder
    set table [noise::device_table $folder noise_raw]
    lsort [lsearch -all -inline -not -exact [dict keys $table] _scale]
} -result {frequency onoise_n.xpixel.xm1.nsg13_hv_pmos onoise_n.xpixel.xm1.nsg13_hv_pmos_flicker onoise_r.xdut.xbias.xr1 onoise_r.xdut.xbias.xr1_flicker onoise_spectrum}

test device-table-values {the kept columns keep their values} -body {
    set folder [makeDirectory noise_raw]
    file copy -force [file join $cases noise_raw.txt] $folder
    set table [noise::device_table $folder noise_raw]
    list [lindex [dict get $table onoise_r.xdut.xbias.xr1] 0] [lindex [dict get $table onoise_n.xpixel.xm1.nsg13_hv_pmos] 1]
} -result {3e-6 4e-6}

test device-table-short {a cut row fails} -body {
    set folder [makeDirectory noise_short]
    file copy -force [file join $cases noise_raw_short.txt] [file join $folder noise_raw_short.txt]
    noise::device_table $folder noise_raw_short
} -returnCodes error -match glob -result {*line 3 has 2 fields for 3 vectors}

test device-table-missing {a missing table fails} -body {
    noise::device_table [makeDirectory noise_none] noise_low
} -returnCodes error -match glob -result {no table at *}

test plan-known {spacing is the gain-64 slot, the gap slot plus transfer, in clock cycles} -body {
    set plan [noise::plan [file join $cases plan_sequencer.sv] [file join $cases plan_clock.sp]]
    list [near [dict get $plan spacing] 1.0e-6 1e-9] [near [dict get $plan gap] 2.75e-6 1e-9] \
        [near [dict get $plan cycle] 25e-9 1e-9]
} -result {1 1 1}

test plan-project {the project's own plan gives 68-cycle slots and an 80-cycle transfer at 20 ns} -body {
    list [near $noise::spacing 1.36e-6 1e-9] [near $noise::gap 2.96e-6 1e-9]
} -result {1 1}

test plan-no-slot {a slot length not set per gain fails} -body {
    noise::plan [file join $cases plan_no_slot.sv] [file join $cases plan_clock.sp]
} -returnCodes error -match glob -result {*sets no gain-64 slot_len}

test plan-no-cycle {a deck without a clock cycle fails} -body {
    noise::plan [file join $cases plan_sequencer.sv] [file join $cases plan_no_slot.sv]
} -returnCodes error -match glob -result {*sets no clock cycle}

test plan-missing {a missing file fails} -body {
    noise::plan [file join $cases no_such.sv] [file join $cases plan_clock.sp]
} -returnCodes error -match glob -result {no file at *}

test device-table-flicker {the 1/f parts of a device are added in quadrature into one column} -body {
    set folder [makeDirectory noise_raw]
    file copy -force [file join $cases noise_raw.txt] $folder
    set table [noise::device_table $folder noise_raw]
    list [format %.4g [lindex [dict get $table onoise_n.xpixel.xm1.nsg13_hv_pmos_flicker] 0]] \
        [format %.4g [lindex [dict get $table onoise_r.xdut.xbias.xr1_flicker] 0]] [noise::devices $table]
} -result {2.828e-06 1e-06 {onoise_r.xdut.xbias.xr1 onoise_n.xpixel.xm1.nsg13_hv_pmos}}

# An extracted amplifier: M1 drawn as two fingers, one with its channel ends
# swapped, M2 as one, and a device the schematic does not have
set extracted {
.subckt amp d1 d2 g1 g2 s b
X0 d1 g1 s b sg13_lv_pmos w=5u l=0.44u
X1 s g1 d1 b sg13_lv_pmos w=5u l=440n
X2 d2 g2 s b sg13_lv_pmos w=5u l=0.44u
X3 d2 d2 b b sg13_lv_nmos w=1u l=1u
X4 d2 d2 b b sg13_lv_nmos w=1u l=1u
.ends
xdut a b c d e f amp
}
set schematic {
.subckt amp d1 d2 g1 g2 s b
XM1 d1 g1 s b sg13_lv_pmos w=10u l=0.44u ng=2 m=1
XM2 d2 g2 s b sg13_lv_pmos w=5u l=0.44u ng=1 m=1
.ends
}

test groups-fingers {fingers take the schematic name, a device the schematic lacks its first finger's} -body {
    set groups [noise::device_groups $extracted [dict create amp $schematic]]
    lmap path {xdut.x0 xdut.x1 xdut.x2 xdut.x3 xdut.x4} {dict get $groups $path}
} -result {xdut.xm1 xdut.xm1 xdut.xm2 xdut.x3 xdut.x3}

test groups-no-schematic {without a schematic the fingers take their first finger's name} -body {
    set groups [noise::device_groups $extracted]
    lmap path {xdut.x0 xdut.x1 xdut.x2} {dict get $groups $path}
} -result {xdut.x0 xdut.x0 xdut.x2}

test groups-garbled {a MOS line cut short fails} -body {
    noise::device_groups ".subckt amp a b\nX0 a b sg13_lv_pmos w=1u l=1u\n.ends\nxdut a b amp\n"
} -returnCodes error -match glob -result {MOS line with 4 *}

test budget-fingers {two fingers of 3 uV add to 4.24 uV, their 1/f parts likewise} -body {
    set groups [noise::device_groups $extracted [dict create amp $schematic]]
    set devices {
        {onoise_n.xdut.x0.nsg13_lv_pmos 3.0 3.0}
        {onoise_n.xdut.x1.nsg13_lv_pmos 3.0 0.0}
        {onoise_n.xdut.x2.nsg13_lv_pmos 5.0 4.0}
    }
    lmap entry [noise::budget $devices $groups] {
        list [lindex $entry 0] {*}[lmap value [lrange $entry 1 end] {format %.3f $value}]
    }
} -result {{xdut.xm2 5.000 4.000 3.000} {xdut.xm1 4.243 3.000 3.000}}

test budget-order {the larger device leads whichever comes first} -body {
    set groups [noise::device_groups $extracted [dict create amp $schematic]]
    set devices {
        {onoise_n.xdut.x2.nsg13_lv_pmos 1.0 1.0}
        {onoise_n.xdut.x0.nsg13_lv_pmos 2.0 1.0}
    }
    lmap entry [noise::budget $devices $groups] {lindex $entry 0}
} -result {xdut.xm1 xdut.xm2}

cleanupTests
