# =============================================================================
# noise.tcl: CMS-weighted noise referred to the column input
# =============================================================================

namespace eval noise {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # order-8 gain-64 line; sample spacing and gap come from the sequencer
    variable order   8
    variable spacing {}
    variable gap     {}

    # the same estimate at the lower orders, at the same spacing and gap
    variable lower_orders {
        noise_cds_uv 1
        noise_o2_uv  2
        noise_o4_uv  4
    }

    # holder capacitance and the kT/C terms at the network output: both
    # averages (one kT/C each, sampling and sharing together), the output
    # node reset and the ADC sampling load
    variable capacitance 1e-12
    variable kt_c_terms  4

    # blocks by instance path, first match wins
    variable blocks {
        pixel_uv      {onoise_*xpixel.*}
        col_source_uv {onoise_*xdut.xsource.*}
        col_amp_uv    {onoise_*xdut.xamp.*}
        bias_tree_uv  {onoise_*xdut.xbias.*}
        clamp_uv      {onoise_*xdut.xclamp.*}
    }
}

# Sample spacing and the gap from the last reset sample to the first signal
# sample at gain 64, from the sequencer's window lengths and the benches' clock
proc noise::plan {rtl deck} {
    foreach path [list $rtl $deck] {
        if {![file readable $path]} {
            error "no file at $path"
        }
    }
    set channel [open $rtl r]
    set logic [read $channel]
    close $channel
    foreach name {slot_len transfer_len} {
        if {![regexp "\\y$name\\s*=\\s*gain_next\\s*\\?\\s*8'd(\\d+)\\s*:" $logic -> cycles($name)]} {
            error "$rtl sets no gain-64 $name"
        }
    }
    set channel [open $deck r]
    set text [read $channel]
    close $channel
    if {![regexp -line -nocase {^\.param\s+cycle\s*=\s*([0-9.eE+-]+)(n|u)?\s*$} $text -> number unit]
            || ![string is double -strict $number] || $number <= 0} {
        error "$deck sets no clock cycle"
    }
    set period [expr {$number * ([string tolower $unit] eq "u" ? 1e-6 : ($unit eq "" ? 1.0 : 1e-9))}]
    return [dict create cycle $period \
        spacing [expr {$cycles(slot_len) * $period}] \
        gap [expr {($cycles(slot_len) + $cycles(transfer_len)) * $period}]]
}

namespace eval noise {
    set plan [plan [file join $root rtl cms_sequencer.sv] [file join $root benches line_chain.sp]]
    set spacing [dict get $plan spacing]
    set gap [dict get $plan gap]
    unset plan
}

# wrdata puts vector names with spaces in the header (the resistor parts read
# "..._body 1/f noise") and repeats a few part names, so the header is rebuilt
# and the table is cut to the scale, the total and one column a device, with
# one more column a device for its 1/f parts.
proc noise::device_table {folder name} {
    set source [file join $folder $name.txt]
    if {![file readable $source]} {
        error "no table at $source"
    }
    set channel [open $source r]
    gets $channel header
    set names {}
    foreach word [regexp -all -inline {\S+} $header] {
        if {[regexp {^(frequency|[io]noise_)} $word] || [llength $names] == 0} {
            lappend names $word
        } else {
            lset names end "[lindex $names end]_$word"
        }
    }

    set known [dict create]
    foreach vector $names {
        dict set known $vector 1
    }
    set keep 0
    set kept [lindex $names 0]
    for {set index 1} {$index < [llength $names]} {incr index} {
        set vector [lindex $names $index]
        if {![string match onoise_* $vector] || $vector in $kept} {
            continue
        }
        set part 0
        set cut [string first _ $vector 7]
        while {$cut >= 0} {
            if {[dict exists $known [string range $vector 0 $cut-1]]} {
                set part 1
                break
            }
            set cut [string first _ $vector $cut+1]
        }
        if {!$part} {
            lappend keep $index
            lappend kept $vector
        }
    }

    # each kept device's 1/f parts, added in quadrature into one column
    set flicker [dict create]
    for {set index 1} {$index < [llength $names]} {incr index} {
        set vector [lindex $names $index]
        foreach device [lrange $kept 1 end] {
            if {[string first "${device}_" $vector] == 0 && [regexp {_flicker$|1/f} $vector]} {
                dict lappend flicker $device $index
                break
            }
        }
    }
    set parts [dict keys $flicker]

    set target [file join $folder ${name}_devices.txt]
    set output [open $target w]
    puts $output [join [concat $kept [lmap device $parts {string cat $device _flicker}]] " "]
    set row 1
    while {[gets $channel line] >= 0} {
        incr row
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] == 0} {
            continue
        }
        if {[llength $values] != [llength $names]} {
            error "$source line $row has [llength $values] fields for [llength $names] vectors"
        }
        set selected {}
        foreach index $keep {
            lappend selected [lindex $values $index]
        }
        foreach device $parts {
            set power 0.0
            foreach index [dict get $flicker $device] {
                set power [expr {$power + [lindex $values $index] ** 2}]
            }
            lappend selected [expr {sqrt($power)}]
        }
        puts $output [join $selected " "]
    }
    close $channel
    close $output
    return [measure::read_table $target]
}

# Device columns: every onoise column that is not a part of another
proc noise::devices {table} {
    set names [lsearch -all -inline -glob [dict keys $table] onoise_*]
    set names [lsearch -all -inline -not -exact $names onoise_spectrum]
    set devices {}
    foreach name $names {
        set part 0
        foreach other $names {
            if {$other ne $name && [string first "${other}_" $name] == 0} {
                set part 1
                break
            }
        }
        if {!$part} {
            lappend devices $name
        }
    }
    return $devices
}

# Weighted rms output of one column. The low and middle bands take the
# transfer function point by point; above them it swings faster than any
# sensible grid, so the high band takes its mean over frequency.
proc noise::weighted {low middle high column order} {
    variable spacing
    variable gap
    set total 0.0
    foreach table [list $low $middle] {
        set rms [measure::cms_noise [dict get $table frequency] [measure::column $table $column] $order $spacing $gap]
        set total [expr {$total + $rms ** 2}]
    }
    set rms [measure::band_noise [dict get $high frequency] [measure::column $high $column]]
    return [expr {sqrt($total + [measure::cms_mean_square $order] * $rms ** 2)}]
}

# Input-referred figures in uV rms
proc noise::referred {low middle high gain kelvin} {
    variable order
    variable lower_orders
    variable blocks
    variable capacitance
    variable kt_c_terms
    if {$gain <= 1} {
        error "column gain $gain is not an amplifier's"
    }
    set previous 0
    foreach table [list $low $middle $high] {
        if {[dict get $table _scale] ne "frequency"} {
            error "noise tables must have frequency as their scale"
        }
        set bottom [lindex [dict get $table frequency] 0]
        if {$bottom < $previous} {
            error "the frequency bands overlap ($bottom Hz below $previous Hz)"
        }
        set previous [lindex [dict get $table frequency] end]
    }
    set total [weighted $low $middle $high onoise_spectrum $order]
    set kt_c [expr {sqrt($kt_c_terms * 1.380649e-23 * $kelvin / $capacitance)}]

    set result [dict create]
    dict set result input_uv [expr {1e6 * sqrt($total ** 2 + $kt_c ** 2) / $gain}]
    dict set result transistor_uv [expr {1e6 * $total / $gain}]
    dict set result kt_c_uv [expr {1e6 * $kt_c / $gain}]

    # lower orders and plain CDS, same kT/C terms
    foreach {name lower} $lower_orders {
        set rms [weighted $low $middle $high onoise_spectrum $lower]
        dict set result $name [expr {1e6 * sqrt($rms ** 2 + $kt_c ** 2) / $gain}]
    }

    # contributions by block, in quadrature
    set sums [dict create]
    foreach {name pattern} $blocks {
        dict set sums $name 0.0
    }
    dict set sums other_uv 0.0
    set each {}
    foreach device [devices $low] {
        set power [expr {[weighted $low $middle $high $device $order] ** 2}]
        set flicker 0.0
        if {[dict exists $low ${device}_flicker]} {
            set flicker [expr {1e6 * [weighted $low $middle $high ${device}_flicker $order] / $gain}]
        }
        lappend each [list $device [expr {1e6 * sqrt($power) / $gain}] $flicker]
        set block other_uv
        foreach {name pattern} $blocks {
            if {[string match -nocase $pattern $device]} {
                set block $name
                break
            }
        }
        dict set sums $block [expr {[dict get $sums $block] + $power}]
    }
    dict for {name power} $sums {
        dict set result $name [expr {1e6 * sqrt($power) / $gain}]
    }
    dict set result devices [lsort -real -decreasing -index 1 $each]
    return $result
}

# Instance path of a device column, as the netlist names it
proc noise::device_name {column} {
    regsub {^onoise_} $column {} name
    regsub {\.n?sg13_\w+$} $name {} name
    return $name
}

# -----------------------------------------------------------------------------
# Budget by device
# -----------------------------------------------------------------------------

# MOS devices of every subcircuit in a netlist text, and its subcircuit
# instances: dict of subcircuit -> {devices {name key ...} instances {name cell ...}}.
# A device's key is its model, gate, bulk, length and its two channel ends in
# either order, so the fingers that an extraction draws as devices of their
# own share the key of the schematic's device.
proc noise::circuit {text} {
    regsub -all {\n\+} $text " " text
    set cells [dict create {} {devices {} instances {}}]
    set cell {}
    foreach line [split $text "\n"] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[llength $words] == 0} {
            continue
        }
        if {[lindex $words 0] eq ".subckt"} {
            set cell [lindex $words 1]
            dict set cells $cell {devices {} instances {}}
            continue
        }
        if {[lindex $words 0] eq ".ends"} {
            set cell {}
            continue
        }
        if {![string match x* [lindex $words 0]]} {
            continue
        }
        set plain [lsearch -all -inline -not -glob $words *=*]
        set model [lindex $plain end]
        if {[regexp {^sg13_(lv|hv)_[np]mos$} $model]} {
            if {[llength $plain] != 6} {
                error "MOS line with [llength $plain] terminals and names, not 6: $line"
            }
            lassign $words name drain gate source bulk
            set length ?
            foreach word $words {
                if {[regexp {^l=([0-9.e+-]+)(u|n)?$} $word -> number unit]} {
                    set length [format %.4g [expr {$number * ($unit eq "n" ? 1e-3 : ($unit eq "u" ? 1 : 1e6))}]]
                }
            }
            set key [list $model $gate $bulk $length [lsort [list $drain $source]]]
            dict with cells $cell {
                lappend devices $name $key
            }
        } else {
            dict with cells $cell {
                lappend instances [lindex $words 0] $model
            }
        }
    }
    return $cells
}

# Device path -> name for the budget, for every MOS device under the top
# level. Fingers take the name of the schematic device with their key, where
# the schematic netlist of their cell is given in schematics (cell -> text),
# and otherwise the name of their first finger.
proc noise::device_groups {text {schematics {}}} {
    set cells [circuit $text]
    set names [dict create]
    dict for {cell body} $schematics {
        set found [circuit $body]
        if {[dict exists $found [string tolower $cell] devices]} {
            foreach {name key} [dict get $found [string tolower $cell] devices] {
                if {![dict exists $names [string tolower $cell] $key]} {
                    dict set names [string tolower $cell] $key $name
                }
            }
        }
    }
    set groups [dict create]
    set pending [list {} {}]
    for {set count 0} {[llength $pending] > 0 && $count < 100000} {incr count} {
        set pending [lassign $pending path cell]
        if {![dict exists $cells $cell]} {
            continue
        }
        set prefix [expr {$path eq "" ? "" : "$path."}]
        set first [dict create]
        foreach {name key} [dict get $cells $cell devices] {
            if {[dict exists $names $cell $key]} {
                set group $prefix[dict get $names $cell $key]
            } elseif {[dict exists $first $key]} {
                set group [dict get $first $key]
            } else {
                set group $prefix$name
                dict set first $key $group
            }
            dict set groups $prefix$name $group
        }
        foreach {name child} [dict get $cells $cell instances] {
            lappend pending $prefix$name $child
        }
    }
    return $groups
}

# Contributions by device, the fingers of one device added in quadrature:
# a list of {name total 1/f white} in uV rms, largest first. devices is the
# list that noise::referred returns, groups the map of noise::device_groups.
proc noise::budget {devices groups} {
    set sums [dict create]
    foreach entry $devices {
        lassign $entry column total flicker
        regsub {^[a-z]\.} [device_name $column] {} path
        set name [expr {[dict exists $groups $path] ? [dict get $groups $path] : $path}]
        if {![dict exists $sums $name]} {
            dict set sums $name {0.0 0.0}
        }
        lassign [dict get $sums $name] power part
        dict set sums $name [list [expr {$power + $total ** 2}] [expr {$part + $flicker ** 2}]]
    }
    set budget {}
    dict for {name pair} $sums {
        lassign $pair power part
        lappend budget [list $name [expr {sqrt($power)}] [expr {sqrt($part)}] [expr {sqrt(max(0.0, $power - $part))}]]
    }
    return [lsort -real -decreasing -index 1 $budget]
}
