# =============================================================================
# col_amp.tcl: drawn column amplifier and its capacitor arrays
# =============================================================================
# Run by "make layout" in Magic batch mode. It writes build/layout/col_amp.mag
# and col_amp.gds, which are generated and never committed.

# -----------------------------------------------------------------------------
# Device sizes: name, kind, total w, l, fingers, drain, gate, source, bulk
# -----------------------------------------------------------------------------

set devices {
    MT    pmos  72    0.5   15  tail  VBP   VDD   VDD
    M1    pmos  66    0.44  12  fl    vrh   tail  tail
    M2    pmos  66    0.44  12  fr    X     tail  tail
    MN1   nmos  48    1     10  fl    VBN   VSS   VSS
    MN2   nmos  48    1     10  fr    VBN   VSS   VSS
    MC1   nmos  30    0.5   6   ol    VBNC  fl    VSS
    MC2   nmos  30    0.5   6   OUT   gbn   fr    VSS
    MP1   pmos  18    0.75  6   pl    ol    VDD   VDD
    MP2   pmos  18    0.75  6   pr    ol    VDD   VDD
    MPC1  pmos  45    0.5   9   ol    VBPC  pl    pl
    MPC2  pmos  45    0.5   9   OUT   gbp   pr    pr
    QT    pmos  5     0.5   1   tbn   VBP   VDD   VDD
    Q1    pmos  8     1     2   dan   fl    tbn   VDD
    Q2    pmos  8     1     2   gbn   fr    tbn   VDD
    QN1   nmos  2     2     1     dan   dan   VSS   VSS
    QN2   nmos  2     2     1     gbn   dan   VSS   VSS
    S1    nmos  8     0.5   2     VDD   pl    spl   VSS
    S1T   nmos  3.2   1     1         spl   VBN   VSS   VSS
    S2    nmos  8     0.5   2     VDD   pr    spr   VSS
    S2T   nmos  3.2   1     1         spr   VBN   VSS   VSS
    RT    nmos  4     1     1       tbp   VBN   VSS   VSS
    R1    nmos  4     1     1     dbp   spl   tbp   VSS
    R2    nmos  4     1     1     gbp   spr   tbp   VSS
    RP1   pmos  2     0.5   1     dbp   dbp   VDD   VDD
    RP2   pmos  2     0.5   1     gbp   dbp   VDD   VDD
    I1N   nmos  0.5   0.13  1   azb   AZ    VSS   VSS
    I1P   pmos  1     0.13  1   azb   AZ    VDD   VDD
    I2N   nmos  0.3   0.5   1   azd   azb   VSS   VSS
    I2P   pmos  0.6   0.5   1   azd   azb   VDD   VDD
    I3N   nmos  0.5   0.13  1   azdb  azd   VSS   VSS
    I3P   pmos  1     0.13  1   azdb  azd   VDD   VDD
    I4N   nmos  0.5   0.13  1   g64b  G64   VSS   VSS
    I4P   pmos  1     0.13  1   g64b  G64   VDD   VDD
    SAZ   nmos  3     0.13  1     X     AZ    tz    VSS
    SR    nmos  0.5   0.13  1   F     azd   VOREF VSS
    SFN   nmos  6     0.13  1   F     azdb  OUT   VSS
    SFP   pmos  12    0.13  1   F     azd   OUT   VDD
    S16N  nmos  6     0.13  1   F3    g64b  F     VSS
    S16P  pmos  12    0.13  1   F3    G64   F     VDD
    SC    nmos  2     0.13  1   cc    AZ    OUT   VSS
    SCR   nmos  0.5   0.13  1   cc    azb   VSS   VSS
    S64   nmos  0.5   0.13  1   F3    G64   VSS   VSS
    SH    nmos  3     0.13  1     VREF  AZ    vrh   VSS
    SAZO  nmos  6     0.13  1     tz    AZ    OUT   VSS
    SAZT  nmos  0.5   0.13  1   tz    azdb  VREF  VSS
}

# Order along the row. A device named twice is drawn as two halves, so the
# input pair, the fold sinks and the top mirror sit in ABBA order. Each
# booster follows the cascode that it drives, to keep fl, fr, pl and pr
# short, because their wiring sets the booster loops' second poles.
set row {
    MT M1 M2 M2 M1 SAZ SH SAZO SAZT
    MN1 MN2 MN2 MN1 MC1 MC2 QT Q1 Q2 QN1 QN2
    MP1 MP2 MP2 MP1 MPC1 MPC2 S1 S2 S1T S2T RT R1 R2 RP1 RP2
    SFN SFP S16N S16P S64 SR SC SCR I1N I1P I2N I2P I3N I3P I4N I4P
}

# Capacitors: unit side, delay capacitor side, side of the held reference's
# fraction of a unit
# (the booster capacitors are sized where they are drawn)
set unit  5.16
set delay 3.0
set match 5.0

# Ports in the schematic's order
set ports {VDD VSS IN OUT VREF VOREF VBP VBPC VBNC VBN AZ G64}

# Trunks from the top of the channel down. X runs between VSS and VBN, away
# from OUT, F and F3, because any coupling to them adds to Cf.
set trunks {
    VDD VBP VBPC tail pl pr ol fl fr gbp dbp spl spr tbp gbn dan tbn
    OUT F F3 cc VBNC VOREF VSS X VBN VREF vrh IN tz azb azd azdb g64b AZ G64
}

# -----------------------------------------------------------------------------
# Drawing primitives, in um on the 5 nm grid
# -----------------------------------------------------------------------------

proc q {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [q $x1]um [q $y1]um [q $x2]um [q $y2]um
    paint $layer
}

# Square centred on a point
proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Via between metal n and n+1 with 0.4 um pads
proc via {n x y} {
    square metal$n $x $y 0.4
    square metal[expr {$n + 1}] $x $y 0.4
    square via$n $x $y 0.2
}

# -----------------------------------------------------------------------------
# Connection bookkeeping
# -----------------------------------------------------------------------------

# Taps of the device row: net, x, top of the Metal4 riser
set risers {}
# Taps of the capacitor arrays: net, x, bottom of the Metal4 drop
set drops {}

proc riser {net x y} {
    global risers
    lappend risers [list $net $x $y]
}

proc drop {net x y} {
    global drops
    lappend drops [list $net $x $y]
}

load col_amp
box 0 0 0 0

# =============================================================================
# Capacitor arrays
# =============================================================================

set channel_top  -2.6
set trunk_pitch  0.7
set channel_bottom [expr {$channel_top - $trunk_pitch * [llength $trunks]}]
set caps_top [expr {$channel_bottom - 1.5}]

set mim_half  [expr {$unit / 2.0}]
set m5_half   [expr {$mim_half + 0.6}]
set cc_half   [expr {$mim_half - 0.2}]

set cap_count 0
proc unit_cap {x y side} {
    global cap_count
    set half [expr {$side / 2.0 + 0.6}]
    box [q [expr {$x - $half}]]um [q [expr {$y - $half}]]um [q [expr {$x - $half}]]um [q [expr {$y - $half}]]um
    magic::gencell sg13g2::cap_cmim C[incr cap_count] w $side l $side
}

# Top plate on TopMetal1 down to a Metal4 drop beside it: TopVia1 into a
# Metal5 pad, Via4 at its right end. The pad keeps 1.19 um from the MIM
# contact (TopVia1 rule) and stays 0.3 um clear of a Metal5 plate below.
proc top_tap {net x edge} {
    rect metal6 [expr {$x - 0.82}] [expr {$edge - 0.1}] [expr {$x + 0.82}] [expr {$edge + 2.4}]
    rect metal5 [expr {$x - 0.6}] [expr {$edge + 1.1}] [expr {$x + 1.6}] [expr {$edge + 2.3}]
    square via5 $x [expr {$edge + 1.5}] 0.62
    via 4 [expr {$x + 1.2}] [expr {$edge + 1.7}]
    drop $net [expr {$x + 1.2}] [expr {$edge + 1.7}]
}

# Bottom plate tab: Metal5 taken 1.25 um past the MIM edge, Via4 at 1 um
# from it (Via4 keeps 0.81 um from a MIM)
proc bottom_tab {net x mim_edge} {
    rect metal5 [expr {$x - 0.5}] [expr {$mim_edge - 0.1}] [expr {$x + 0.5}] [expr {$mim_edge + 1.25}]
    via 4 $x [expr {$mim_edge + 1.0}]
    drop $net $x [expr {$mim_edge + 1.0}]
}

# -----------------------------------------------------------------------------
# Cin and Cf: 4 x 17 units in common centroid inside a ring of dummies
# -----------------------------------------------------------------------------
# Cf1 and Cf3 share the centre column, with Cf1 next to the centre row.
# Every bottom plate that changes net sits 1.64 um from its neighbour.

set pitch 8.0
set columns 19
set rows 6
set centre 9
set array_left 0.0
set array_bottom [expr {$caps_top - 8.5 - $pitch * ($rows - 1) - $pitch / 2.0}]

proc cx {column} { global array_left pitch; return [expr {$array_left + $pitch / 2.0 + $pitch * $column}] }
proc cy {row} { global array_bottom pitch; return [expr {$array_bottom + $pitch / 2.0 + $pitch * $row}] }

for {set column 0} {$column < $columns} {incr column} {
    for {set row_index 0} {$row_index < $rows} {incr row_index} {
        unit_cap [cx $column] [cy $row_index] $unit
    }
}

# bottom plates
set top_row [expr {$rows - 1}]
set last [expr {$columns - 1}]
foreach {from to} [list 1 [expr {$centre - 1}] [expr {$centre + 1}] [expr {$last - 1}]] {
    rect metal5 [expr {[cx $from] - $m5_half}] [expr {[cy 1] - $m5_half}] \
        [expr {[cx $to] + $m5_half}] [expr {[cy 4] + $m5_half}]
}
rect metal5 [expr {[cx $centre] - $m5_half}] [expr {[cy 3] - $m5_half}] \
    [expr {[cx $centre] + $m5_half}] [expr {[cy 4] + $m5_half}]

# dummy ring, bottom and top plates on VSS
foreach {c1 r1 c2 r2} [list 0 0 $last 0  0 $top_row $last $top_row  0 0 0 $top_row  $last 0 $last $top_row] {
    rect metal5 [expr {[cx $c1] - $m5_half}] [expr {[cy $r1] - $m5_half}] \
        [expr {[cx $c2] + $m5_half}] [expr {[cy $r2] + $m5_half}]
}
set gap_column 6
foreach {c1 r1 c2 r2} [list 0 0 $last 0  0 0 0 $top_row  $last 0 $last $top_row \
        0 $top_row $gap_column $top_row  [expr {$gap_column + 1}] $top_row $last $top_row] {
    rect metal6 [expr {[cx $c1] - $cc_half}] [expr {[cy $r1] - $cc_half}] \
        [expr {[cx $c2] + $cc_half}] [expr {[cy $r2] + $cc_half}]
}
set edge [expr {[cy $top_row] + $cc_half}]
rect metal6 [expr {[cx 2] - 0.82}] [expr {$edge - 0.1}] [expr {[cx 2] + 0.82}] [expr {$edge + 2.3}]
rect metal5 [expr {[cx 2] - 0.6}] [expr {[cy $top_row] + $m5_half - 0.1}] [expr {[cx 2] + 0.6}] [expr {$edge + 2.1}]
square via5 [cx 2] [expr {$edge + 1.5}] 0.62
bottom_tab VSS [cx 1] [expr {[cy $top_row] + $mim_half}]

# Cin bottom plates leave upwards under the ring, one tab per half
foreach column {4 14} {
    bottom_tab IN [cx $column] [expr {[cy 4] + $mim_half}]
}

# Cf bottom plates: tabs into the gaps beside the centre column, then Metal4
# runs under the centre column, shielded from X by the plates
set left_run  [expr {[cx $centre] - 1.5}]
set right_run [expr {[cx $centre] + 1.5}]
proc side_tab {x_edge direction y} {
    set outer [expr {$x_edge + $direction * 1.25}]
    set via_x [expr {$x_edge + $direction * 1.0}]
    rect metal5 [expr {min($x_edge - $direction * 0.1, $outer)}] [expr {$y - 0.5}] \
        [expr {max($x_edge - $direction * 0.1, $outer)}] [expr {$y + 0.5}]
    via 4 $via_x $y
    return $via_x
}
set via_x [side_tab [expr {[cx $centre] - $mim_half}] -1 [cy 2]]
rect metal4 [expr {$via_x - 0.2}] [expr {[cy 2] - 0.1}] [expr {$left_run + 0.1}] [expr {[cy 2] + 0.1}]
rect metal4 [expr {$left_run - 0.1}] [expr {[cy 2] - 0.1}] [expr {$left_run + 0.1}] [expr {[cy $top_row] + $m5_half}]
drop F $left_run [expr {[cy $top_row] + $m5_half}]
foreach row_index {1 3} {
    set via_x [side_tab [expr {[cx $centre] + $mim_half}] 1 [cy $row_index]]
    rect metal4 [expr {$right_run - 0.1}] [expr {[cy $row_index] - 0.1}] [expr {$via_x + 0.2}] [expr {[cy $row_index] + 0.1}]
}
rect metal4 [expr {$right_run - 0.1}] [expr {[cy 1] - 0.1}] [expr {$right_run + 0.1}] [expr {[cy $top_row] + $m5_half}]
drop F3 $right_run [expr {[cy $top_row] + $m5_half}]

# X: one TopMetal1 sheet over every active unit. It climbs to TopMetal2 in
# the gap between four units and crosses the ring where its top row is cut.
rect metal6 [expr {[cx 1] - $cc_half}] [expr {[cy 1] - $cc_half}] [expr {[cx [expr {$last - 1}]] + $cc_half}] [expr {[cy 4] + $cc_half}]
set x_run [expr {[cx $gap_column] + $pitch / 2.0}]
set x_pad [expr {[cy $top_row] + $cc_half + 1.7}]
square via6 $x_run [expr {[cy 3] + $pitch / 2.0}] 1.9
rect metal7 [expr {$x_run - 1.0}] [expr {[cy 3] + $pitch / 2.0 - 1.0}] [expr {$x_run + 1.0}] [expr {$x_pad + 2.2}]
rect metal6 [expr {$x_run - 1.3}] $x_pad [expr {$x_run + 1.3}] [expr {$x_pad + 4.4}]
square via6 $x_run [expr {$x_pad + 1.2}] 1.9
rect metal5 [expr {$x_run - 0.6}] [expr {$x_pad + 2.9}] [expr {$x_run + 1.6}] [expr {$x_pad + 4.1}]
square via5 $x_run [expr {$x_pad + 3.5}] 0.62
via 4 [expr {$x_run + 1.2}] [expr {$x_pad + 3.5}]
drop X [expr {$x_run + 1.2}] [expr {$x_pad + 3.5}]

set main_right [expr {$array_left + $pitch * $columns}]

# -----------------------------------------------------------------------------
# CC and CH: plain arrays on one VSS plate, top plates joined on TopMetal1
# -----------------------------------------------------------------------------

set plain_pitch 6.4
proc plain_array {net left columns rows} {
    global plain_pitch unit mim_half m5_half cc_half caps_top
    set top [expr {$caps_top - 5.0}]
    set bottom [expr {$top - $plain_pitch * ($rows - 1)}]
    for {set column 0} {$column < $columns} {incr column} {
        for {set row_index 0} {$row_index < $rows} {incr row_index} {
            unit_cap [expr {$left + $m5_half + $plain_pitch * $column}] [expr {$bottom + $plain_pitch * $row_index}] $unit
        }
    }
    set first [expr {$left + $m5_half}]
    set last  [expr {$first + $plain_pitch * ($columns - 1)}]
    rect metal5 [expr {$first - $m5_half}] [expr {$bottom - $m5_half}] [expr {$last + $m5_half}] [expr {$top + $m5_half}]
    rect metal6 [expr {$first - $cc_half}] [expr {$bottom - $cc_half}] [expr {$last + $cc_half}] [expr {$top + $cc_half}]
    top_tap $net [expr {$first + $plain_pitch}] [expr {$top + $cc_half}]
    bottom_tab VSS [expr {$last - $plain_pitch}] [expr {$top + $mim_half}]
    return [expr {$last + $m5_half}]
}

# Booster compensation capacitors: top net, bottom net, side. They sit
# between the main array and CC, under their boosters, so that gbn and gbp
# stay short trunks.
set small_y [expr {$caps_top - 5.0}]
set booster_x [expr {$main_right + 4.0}]
foreach {top bottom side} {gbn VSS 6.0 gbp VDD 8.0} {
    set half [expr {$side / 2.0}]
    set booster_x [expr {$booster_x + $half}]
    unit_cap $booster_x $small_y $side
    top_tap $top $booster_x [expr {$small_y + $half - 0.2}]
    set via_x [side_tab [expr {$booster_x + $half}] 1 $small_y]
    drop $bottom $via_x $small_y
    set booster_x [expr {$booster_x + $half + 6.0}]
}

set cc_right [plain_array cc [expr {$booster_x - 2.0}] 8 4]
set ch_right [plain_array vrh [expr {$cc_right + 4.0}] 17 4]

# delay capacitor of the autozero phase
set delay_x [expr {$ch_right + 6.0}]
set delay_half [expr {$delay / 2.0}]
unit_cap $delay_x $small_y $delay
top_tap azd $delay_x [expr {$small_y + $delay_half - 0.2}]
set via_x [side_tab [expr {$delay_x + $delay_half}] 1 $small_y]
drop VSS $via_x $small_y

# fraction of a unit on the held reference, matching the summing node
set match_half [expr {$match / 2.0}]
set match_x [expr {$delay_x + $delay_half + 6.0 + $match_half}]
unit_cap $match_x $small_y $match
top_tap vrh $match_x [expr {$small_y + $match_half - 0.2}]
set via_x [side_tab [expr {$match_x + $match_half}] 1 $small_y]
drop VSS $via_x $small_y

# =============================================================================
# Device row
# =============================================================================
# Every device sits on one baseline with its guard ring. Drains and sources
# leave downwards on Metal2 to two Metal3 bars, the gates join on a Metal2
# bar above the fingers, and four Metal4 risers per device (bulk, drain,
# source, gate) drop to the trunks. A device is shifted right until none of
# its risers lands on a capacitor drop.

set reserved {}
foreach tap $drops {
    lappend reserved [lindex $tap 1]
}

proc clear_of_drops {xs} {
    global reserved
    foreach x $xs {
        foreach other $reserved {
            if {abs($x - $other) < 0.7} {
                return 0
            }
        }
    }
    return 1
}

set table {}
foreach {name kind width length fingers drain gate source bulk} $devices {
    dict set table $name [list $kind $width $length $fingers $drain $gate $source $bulk]
}
set uses {}
foreach name $row {
    dict incr uses $name
}

set baseline 0.0
set cursor 1.5
foreach name $row {
    lassign [dict get $table $name] kind width length fingers drain gate source bulk
    set fingers [expr {$fingers / [dict get $uses $name]}]
    set finger_w [expr {double($width) / [dict get $uses $name] / $fingers}]
    set finger_pitch [expr {$length + 0.38}]
    set cell_w [expr {$fingers * $finger_pitch + 1.02}]

    while 1 {
        set x0 $cursor
        # finger strips, drains at the even ones
        set strips {}
        for {set k 0} {$k <= $fingers} {incr k} {
            lappend strips [expr {$x0 + 0.51 + $k * $finger_pitch}]
        }
        set bulk_x [expr {$x0 - 0.4}]
        set gate_x [expr {$x0 + $cell_w + 0.4}]
        if {[clear_of_drops [list $bulk_x [lindex $strips 0] [lindex $strips 1] $gate_x]]} {
            break
        }
        set cursor [expr {$cursor + 0.5}]
    }

    box [q $x0]um [q $baseline]um [q $x0]um [q $baseline]um
    set instance $name[incr drawn_count($name)]
    # On a finger under 0.6 um the generator's gate contact comes too close
    # to the drain and source strips (Metal1 and Metal2 space): move it out.
    set options {guard 1 botc 0 set_y_to_guard 0.6}
    if {$finger_w < 0.6} {
        lappend options gate_to_polycont 0.34
    }
    # short fingers side by side: gate contacts joined on Metal1 (space)
    if {$length < 0.3 && $fingers > 1} {
        lappend options conn_gates 1
    }
    magic::gencell sg13g2::sg13_lv_$kind $instance w $finger_w l $length nf $fingers {*}$options
    puts "placed $instance at [q $x0] um, [q $cell_w] um wide"

    set bottom [expr {$baseline + 0.78}]
    set top [expr {$bottom + $finger_w}]
    set middle [expr {($bottom + $top) / 2.0}]

    # drains and sources down to their bars
    set drain_bar  [expr {$bottom - 1.19}]
    set source_bar [expr {$bottom - 1.79}]
    set reach [expr {$bottom + min(0.3, $finger_w - 0.05)}]

    # narrow fingers: the generator's Metal1 strips are under minimum area
    if {$finger_w < 0.6} {
        foreach x $strips {
            rect metal1 [expr {$x - 0.1}] [expr {$bottom - 0.3}] [expr {$x + 0.1}] [expr {$bottom + $finger_w / 2.0}]
        }
    }

    for {set k 0} {$k <= $fingers} {incr k} {
        set x [lindex $strips $k]
        if {$k % 2 == 0} {
            rect metal2 [expr {$x - 0.1}] [expr {$drain_bar - 0.16}] [expr {$x + 0.1}] $reach
            square via2 $x $drain_bar 0.2
        } else {
            rect metal2 [expr {$x - 0.1}] [expr {$source_bar - 0.16}] [expr {$x + 0.1}] $reach
            square via2 $x $source_bar 0.2
        }
    }
    set last_drain  [lindex $strips [expr {$fingers - $fingers % 2}]]
    set first_source [lindex $strips 1]
    set last_source [lindex $strips [expr {$fingers - 1 + $fingers % 2}]]
    rect metal3 [expr {[lindex $strips 0] - 0.25}] [expr {$drain_bar - 0.11}] \
        [expr {max($last_drain + 0.25, [lindex $strips 0] + 0.6)}] [expr {$drain_bar + 0.11}]
    rect metal3 [expr {min($first_source - 0.6, $first_source - 0.25)}] [expr {$source_bar - 0.11}] \
        [expr {$last_source + 0.25}] [expr {$source_bar + 0.11}]
    square via3 [lindex $strips 0] $drain_bar 0.2
    square via3 $first_source $source_bar 0.2
    riser $drain [lindex $strips 0] $drain_bar
    riser $source $first_source $source_bar

    # gates joined above the fingers, out to the right
    set gate_y [expr {$top + 0.34}]
    rect metal2 [expr {[lindex $strips 0] + $finger_pitch / 2.0 - 0.15}] [expr {$gate_y - 0.11}] \
        [expr {$gate_x + 0.2}] [expr {$gate_y + 0.11}]
    via 2 $gate_x $gate_y
    square via3 $gate_x $gate_y 0.2
    riser $gate $gate_x $gate_y

    # bulk from the left side of the guard ring
    rect metal1 [expr {$bulk_x - 0.2}] [expr {$middle - 0.2}] [expr {$x0 + 0.08}] [expr {$middle + 0.2}]
    via 1 $bulk_x $middle
    via 2 $bulk_x $middle
    square via3 $bulk_x $middle 0.2
    riser $bulk $bulk_x $middle

    set cursor [expr {$x0 + $cell_w + 2.4}]
}

# =============================================================================
# Trunks
# =============================================================================

set port_x -3.0
foreach net $trunks {
    set xs {}
    set index [lsearch -exact $trunks $net]
    set y [expr {$channel_top - $trunk_pitch * $index}]
    foreach tap [concat $risers $drops] {
        lassign $tap tap_net x end
        if {$tap_net ne $net} continue
        rect metal4 [expr {$x - 0.1}] [expr {min($y, $end) - 0.15}] [expr {$x + 0.1}] [expr {max($y, $end) + 0.15}]
        square via4 $x $y 0.2
        lappend xs $x
    }
    if {[lsearch -exact $ports $net] >= 0} {
        lappend xs $port_x
    }
    if {[llength $xs] < 2} {
        error "net $net has fewer than two taps"
    }
    set xs [lsort -real $xs]
    set trunk_left($net) [lindex $xs 0]
    rect metal5 [expr {[lindex $xs 0] - 0.25}] [expr {$y - 0.15}] [expr {[lindex $xs end] + 0.25}] [expr {$y + 0.15}]
}

# -----------------------------------------------------------------------------
# Port labels on Metal3, and the probed inner nets
# -----------------------------------------------------------------------------

foreach net $ports {
    set y [expr {$channel_top - $trunk_pitch * [lsearch -exact $trunks $net]}]
    via 4 $port_x $y
    via 3 $port_x $y
    box [q [expr {$port_x - 0.15}]]um [q $y]um [q [expr {$port_x - 0.15}]]um [q $y]um
    label $net c metal3
    port make
}
foreach net {X vrh} {
    set y [expr {$channel_top - $trunk_pitch * [lsearch -exact $trunks $net]}]
    set x [expr {$trunk_left($net) + 0.1}]
    box [q $x]um [q $y]um [q $x]um [q $y]um
    label $net c metal5
}

# =============================================================================
# Output
# =============================================================================

select top cell
puts "col_amp: [llength $row] device halves, $cap_count capacitor units, bounding box [box values]"
file mkdir build/layout
cd build/layout
writeall force
save col_amp
gds write col_amp.gds
quit -noprompt
