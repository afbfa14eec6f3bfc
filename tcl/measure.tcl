# =============================================================================
# measure.tcl: waveform measurements for the divshare benches
# =============================================================================

namespace eval measure {
    namespace export read_table at edges settle_time mean figure fail \
        cms_expected nonlinearity cms_transfer cms_noise deck_params param \
        hold_instants

    # Sequencer plan in clock cycles, as in rtl/cms_sequencer.sv. A slot's
    # hold is its bus switch opening at cycle track of the slot.
    variable plan {
        64 {setup 130 slot 68 transfer 80 track 56}
        16 {setup 90  slot 25 transfer 60 track 13}
    }
}

# -----------------------------------------------------------------------------
# Errors and output
# -----------------------------------------------------------------------------

proc measure::fail {message} {
    puts stderr "measure: $message"
    exit 1
}

# Figures go out as `name = value`, which is what the sign-off reads
proc measure::figure {name value} {
    if {![finite $value]} {
        error "figure $name is not a number: '$value'"
    }
    puts [format "%s = %.6g" $name $value]
}

proc measure::finite {value} {
    expr {[string is double -strict $value] && ![string match -nocase *nan* $value]
          && ![string match -nocase *inf* $value]}
}

# -----------------------------------------------------------------------------
# Tables written by ngspice wrdata with wr_singlescale and wr_vecnames
# -----------------------------------------------------------------------------

proc measure::read_table {path} {
    if {![file readable $path]} {
        error "no table at $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    if {[llength $lines] < 3} {
        error "$path holds fewer than two rows"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $names] < 2 || [string is double -strict [lindex $names 0]]} {
        error "$path has no header line of vector names"
    }
    set columns [dict create]
    foreach name $names {
        dict set columns $name {}
    }
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != [llength $names]} {
            error "$path line $row has [llength $values] fields, not [llength $names]"
        }
        foreach name $names value $values {
            if {![finite $value]} {
                error "$path line $row: '$value' is not a number"
            }
            dict lappend columns $name $value
        }
    }
    set scale [lindex $names 0]
    set previous -Inf
    foreach x [dict get $columns $scale] {
        if {$x < $previous} {
            error "$path: scale $scale is not in order"
        }
        set previous $x
    }
    dict set columns _scale $scale
    return $columns
}

proc measure::column {table name} {
    if {![dict exists $table $name] || $name eq "_scale"} {
        error "no column $name in the table (has: [lsearch -all -inline -not [dict keys $table] _scale])"
    }
    return [dict get $table $name]
}

# Linear interpolation of a column at one point of the scale
proc measure::at {table name x} {
    set xs [column $table [dict get $table _scale]]
    set ys [column $table $name]
    if {$x < [lindex $xs 0] || $x > [lindex $xs end]} {
        error "$x lies outside the table ([lindex $xs 0] to [lindex $xs end])"
    }
    set low 0
    set high [expr {[llength $xs] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $xs $middle] <= $x} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set x0 [lindex $xs $low]
    set x1 [lindex $xs $high]
    set y0 [lindex $ys $low]
    set y1 [lindex $ys $high]
    if {$x1 == $x0} {
        return $y1
    }
    return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
}

# Times where a column crosses a level in one direction, interpolated
proc measure::edges {table name level direction {from -Inf} {to Inf}} {
    if {$direction ni {rise fall}} {
        error "edge direction must be rise or fall, not '$direction'"
    }
    set xs [column $table [dict get $table _scale]]
    set ys [column $table $name]
    set found {}
    set xp [lindex $xs 0]
    set yp [lindex $ys 0]
    foreach x [lrange $xs 1 end] y [lrange $ys 1 end] {
        set up [expr {$yp < $level && $y >= $level}]
        set down [expr {$yp > $level && $y <= $level}]
        if {($direction eq "rise" && $up) || ($direction eq "fall" && $down)} {
            set crossing [expr {$xp + ($level - $yp) * ($x - $xp) / ($y - $yp)}]
            if {$crossing >= $from && $crossing <= $to} {
                lappend found $crossing
            }
        }
        set xp $x
        set yp $y
    }
    return $found
}

# -----------------------------------------------------------------------------
# Deck parameters
# -----------------------------------------------------------------------------

# Every .param of a deck as name and expression, braces removed. Only one
# name = value a line is read; any other .param line fails.
proc measure::deck_params {text} {
    set lines {}
    foreach line [split $text "\n"] {
        if {[string match +* [string trimleft $line]] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range [string trimleft $line] 1 end]"
        } else {
            lappend lines $line
        }
    }
    set params [dict create]
    foreach line $lines {
        if {![regexp -nocase {^\s*\.param\y} $line]} {
            continue
        }
        if {![regexp -nocase {^\s*\.param\s+([A-Za-z_]\w*)\s*=\s*(\{[^\{\}]*\}|[^\s\{\}]+)\s*$} $line -> name value]} {
            error "unparsed deck line '[string trim $line]'"
        }
        set name [string tolower $name]
        if {[dict exists $params $name]} {
            error "the deck sets .param $name twice"
        }
        dict set params $name [string trim $value "{} "]
    }
    return $params
}

# Value of one parameter, its expression evaluated with ngspice's scale
# suffixes and the other parameters
proc measure::param {params name {trail {}}} {
    set name [string tolower $name]
    if {$name in $trail} {
        error "the deck's .param $name depends on itself"
    }
    if {![dict exists $params $name]} {
        error "the deck has no .param $name"
    }
    set text [dict get $params $name]
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 mil 25.4e-6 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    set expression ""
    set rest $text
    while {[string trim $rest] ne ""} {
        if {[regexp {^\s*((?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([A-Za-z]*)(.*)$} $rest -> number suffix rest]} {
            set suffix [string tolower $suffix]
            if {$suffix eq ""} {
                set scale 1.0
            } elseif {[dict exists $scales $suffix]} {
                set scale [dict get $scales $suffix]
            } else {
                error "the deck's .param $name = $text is garbled at '$number$suffix'"
            }
            append expression " " [expr {double($number) * $scale}]
        } elseif {[regexp {^\s*([A-Za-z_]\w*)(.*)$} $rest -> word rest]} {
            append expression " (" [param $params $word [linsert $trail end $name]] ")"
        } elseif {[regexp {^\s*([-+*/()])(.*)$} $rest -> operator rest]} {
            append expression " " $operator
        } else {
            error "the deck's .param $name = $text is garbled"
        }
    }
    if {[catch {expr $expression} value] || ![finite $value]} {
        error "the deck's .param $name = $text is garbled"
    }
    return $value
}

proc measure::read_deck {path} {
    if {![file readable $path]} {
        error "no deck at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return [deck_params $text]
}

# -----------------------------------------------------------------------------
# Sequencer plan
# -----------------------------------------------------------------------------

# Times of the 2M holds that the plan names, reset slots first. first is the
# clock edge that takes start, which is cycle 0 of the line.
proc measure::hold_instants {first cycle gain order} {
    variable plan
    if {![dict exists $plan $gain]} {
        error "the plan has no gain $gain"
    }
    if {$order ni {2 4 8}} {
        error "CMS order $order is not 2, 4 or 8"
    }
    if {$cycle <= 0} {
        error "clock cycle $cycle is not positive"
    }
    dict with plan $gain {}
    set times {}
    for {set k 0} {$k < $order} {incr k} {
        lappend times [expr {$first + ($setup + $k * $slot + $track) * $cycle}]
    }
    for {set k 0} {$k < $order} {incr k} {
        lappend times [expr {$first + ($setup + ($order + $k) * $slot + $transfer + $track) * $cycle}]
    }
    return $times
}

# -----------------------------------------------------------------------------
# Settling
# -----------------------------------------------------------------------------

# Time from start until the column last leaves a band of tolerance times the
# step about its own final value, the value at the end of the window
proc measure::settle_time {table name start tolerance {end {}}} {
    set xs [column $table [dict get $table _scale]]
    if {$end eq ""} {
        set end [lindex $xs end]
    }
    if {$end <= $start} {
        error "settling window ends ($end) before it starts ($start)"
    }
    set final [at $table $name $end]
    set step [expr {$final - [at $table $name $start]}]
    if {$step == 0} {
        error "no step in $name after $start"
    }
    set band [expr {abs($tolerance * $step)}]
    set last $start
    set ys [column $table $name]
    foreach x $xs y $ys {
        if {$x < $start || $x > $end} {
            continue
        }
        if {abs($y - $final) > $band} {
            set last $x
        }
    }
    # the first sample inside the band after the last one outside it
    set index [lsearch -sorted -real -bisect $xs $last]
    if {$index + 1 >= [llength $xs] || [lindex $xs $index+1] > $end} {
        error "$name has not settled by $end"
    }
    if {$last == $start && abs([at $table $name $start] - $final) <= $band} {
        return 0.0
    }
    set x0 [lindex $xs $index]
    set x1 [lindex $xs $index+1]
    set y0 [expr {abs([lindex $ys $index] - $final)}]
    set y1 [expr {abs([lindex $ys $index+1] - $final)}]
    if {$y0 == $y1} {
        set crossing $x1
    } else {
        set crossing [expr {$x0 + ($y0 - $band) * ($x1 - $x0) / ($y0 - $y1)}]
    }
    if {$end - $crossing < 0.2 * ($end - $start)} {
        error "$name settles at [expr {$crossing - $start}] s, too near the end of its window to trust"
    }
    return [expr {$crossing - $start}]
}

# The held output drifts with the summing-node leakage, so the final value is
# taken as the straight line fitted over the last quarter of the window, and
# that slope is taken out of the whole column. Returns the table and slope.
proc measure::detrend {table name start end} {
    set xs [column $table [dict get $table _scale]]
    set ys [column $table $name]
    if {$end <= $start} {
        error "detrending window ends ($end) before it starts ($start)"
    }
    set from [expr {$end - 0.25 * ($end - $start)}]
    set n 0
    set sx 0.0
    set sy 0.0
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        if {$x < $from || $x > $end} {
            continue
        }
        incr n
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    if {$n < 10} {
        error "$name has $n samples in its last quarter"
    }
    set spread [expr {$n * $sxx - $sx * $sx}]
    if {$spread <= 0} {
        error "$name has no spread of time in its last quarter"
    }
    set slope [expr {($n * $sxy - $sx * $sy) / $spread}]
    set corrected {}
    foreach x $xs y $ys {
        lappend corrected [expr {$y - $slope * ($x - $end)}]
    }
    dict set table $name $corrected
    return [list $table $slope]
}

# -----------------------------------------------------------------------------
# Averages and CMS
# -----------------------------------------------------------------------------

proc measure::mean {values} {
    if {[llength $values] == 0} {
        error "mean of no values"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    return [expr {$sum / [llength $values]}]
}

# Reset mean minus signal mean, from the samples of equal count in each phase
proc measure::cms_expected {reset signal} {
    if {[llength $reset] != [llength $signal]} {
        error "[llength $reset] reset samples against [llength $signal] signal samples"
    }
    if {[llength $reset] ni {2 4 8}} {
        error "CMS order [llength $reset] is not 2, 4 or 8"
    }
    return [expr {[mean $reset] - [mean $signal]}]
}

# -----------------------------------------------------------------------------
# Linearity
# -----------------------------------------------------------------------------

# Largest distance from the least-squares line, in percent of the output span
# Least-squares line: slope and the means it passes through
proc measure::line_fit {xs ys} {
    set count [llength $xs]
    if {$count != [llength $ys] || $count < 3} {
        error "a line fit needs at least three x,y pairs of equal count"
    }
    set xm [mean $xs]
    set ym [mean $ys]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $xm) ** 2}]
        set sxy [expr {$sxy + ($x - $xm) * ($y - $ym)}]
    }
    if {$sxx == 0} {
        error "the sweep does not move"
    }
    return [list [expr {$sxy / $sxx}] $xm $ym]
}

proc measure::nonlinearity {xs ys} {
    if {[catch {line_fit $xs $ys} fit]} {
        error "nonlinearity: $fit"
    }
    lassign $fit slope xm ym
    set worst 0.0
    set low Inf
    set high -Inf
    foreach x $xs y $ys {
        set worst [expr {max($worst, abs($y - ($ym + $slope * ($x - $xm))))}]
        set low [expr {min($low, $y)}]
        set high [expr {max($high, $y)}]
    }
    if {$high == $low} {
        error "nonlinearity: the output does not move"
    }
    return [expr {100.0 * $worst / ($high - $low)}]
}

# -----------------------------------------------------------------------------
# CMS noise weighting
# -----------------------------------------------------------------------------

# Orders the weighting takes: 1 is plain CDS, the others the network's
proc measure::cms_order {order} {
    if {$order ni {1 2 4 8}} {
        error "CMS order $order is not 1, 2, 4 or 8"
    }
    return $order
}

# |H(f)|^2 of M reset samples at spacing ts, minus M signal samples starting
# a gap tg after the last reset sample, each mean weighted 1/M
proc measure::cms_transfer {frequency order spacing gap} {
    cms_order $order
    set pi [expr {acos(-1)}]
    set real 0.0
    set imaginary 0.0
    for {set k 0} {$k < $order} {incr k} {
        foreach time [list [expr {$k * $spacing}] \
                          [expr {($order - 1) * $spacing + $gap + $k * $spacing}]] \
                sign {1.0 -1.0} {
            set phase [expr {2.0 * $pi * $frequency * $time}]
            set real [expr {$real + $sign * cos($phase) / $order}]
            set imaginary [expr {$imaginary - $sign * sin($phase) / $order}]
        }
    }
    return [expr {$real ** 2 + $imaginary ** 2}]
}

# Mean of |H(f)|^2 over frequency: the sum of the squared weights
proc measure::cms_mean_square {order} {
    cms_order $order
    return [expr {2.0 / $order}]
}

# Plain rms of a one-sided density over its band, by the trapezoid rule
proc measure::band_noise {frequencies densities} {
    if {[llength $frequencies] != [llength $densities] || [llength $frequencies] < 2} {
        error "noise integration needs matching frequency and density lists"
    }
    set total 0.0
    foreach f0 [lrange $frequencies 0 end-1] f1 [lrange $frequencies 1 end] \
            d0 [lrange $densities 0 end-1] d1 [lrange $densities 1 end] {
        if {$f1 <= $f0} {
            error "noise frequencies are not rising at $f1 Hz"
        }
        set total [expr {$total + 0.5 * ($d0 ** 2 + $d1 ** 2) * ($f1 - $f0)}]
    }
    return [expr {sqrt($total)}]
}

# Output noise in V rms of a one-sided density (V/sqrt(Hz)) through the CMS
# transfer function, by the trapezoid rule over the tabulated frequencies
proc measure::cms_noise {frequencies densities order spacing gap} {
    if {[llength $frequencies] != [llength $densities] || [llength $frequencies] < 2} {
        error "noise weighting needs matching frequency and density lists"
    }
    set total 0.0
    set fp {}
    foreach f $frequencies density $densities {
        if {$density < 0} {
            error "negative noise density $density at $f Hz"
        }
        set power [expr {$density ** 2 * [cms_transfer $f $order $spacing $gap]}]
        if {$fp ne ""} {
            if {$f <= $fp} {
                error "noise frequencies are not rising at $f Hz"
            }
            set total [expr {$total + 0.5 * ($power + $pp) * ($f - $fp)}]
        }
        set fp $f
        set pp $power
    }
    return [expr {sqrt($total)}]
}
